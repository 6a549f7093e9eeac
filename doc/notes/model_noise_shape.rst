Model noise: white densities at 1 MHz, and the fit's scale
==========================================================

The first model added two white sources, the sense amplifier's and the
biquad's input-referred densities at 1 MHz, at the sense amplifier's and the
biquad's inputs. Noise-only records of that model (seed 7, 400 bits, the
noise-free record subtracted) held 1.93, 1.71 and 2.17 mVrms at V_bq at tt,
slow and fast, against 2.61, 2.31 and 2.96 mVrms from the .noise of the
transistor chain at the slicer input (1 kHz to 50 MHz), 26 % low at every
corner. The two densities left out the servo's own noise, which reaches V_bq
in full below the servo's corner and peaks at 1.2 uV/rtHz near 250 kHz at
tt, the biquad's own noise near f0 and all flicker noise.

The model now follows the chain's .noise density at V_bq itself, with a
shaped generator at the slicer input (model structure, section 4). The first
fit of that generator scaled its weights so that the model's power from
1 kHz to the end of the record (44.7 MHz) matched the chain's. For a flat
density of 100 nV/rtHz the fitted density then sat 24 to 30 % high from
1 kHz to 16 MHz, because the generator cannot follow a density above about
30 MHz, where its bilinear sections approach their zero at 50 MHz, and the
scale put the missing power into the band. The factor is now taken over the
span of the fit, 1 kHz to 30 MHz, and the flat density is followed within
4 % from 1 kHz to 10 MHz. At tt the chain's density above 30 MHz carries less than 0.1 % of its
power. The model's rms in a 200 us quiet record and the chain's agree
within 0.03 % at tt, slow and fast (model_noise_ratio, ``signoff sim
signoff/amrx.toml model`` on commit 50d86a0).
