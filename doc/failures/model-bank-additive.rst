Oscillator bank fit from single bits
====================================

The first fit of the oscillator model took the period of band 0 and added each bank bit's share, measured on the band with that bit alone (bands 1, 2, 4, 8 and 16) and scaled to band 31. The shares summed to 0.857 of band 31's, so the bands with several bits set ran up to 10.8% fast in the model (model bench, tt, first run). The bits are not independent: the switched capacitors load the ring more fully at the lower frequencies of the high bands, so the period grows slightly faster than the sum of the single bits.

Because the capacitors and their switches are binary, the period at mid window is a smooth function of the band code. The model now fits it as a cubic in the code through bands 0, 1, 2, 4, 8, 16 and 31, with the change over the control window taken from bands 0, 16 and 31. Against all 32 bands measured at 0.20, 0.35 and 0.50 V at tt, the fit is within 0.53% (0.20% rms).
