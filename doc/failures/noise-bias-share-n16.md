# Noise budget: bias share at N = 16 through the fitted loop

## What failed

The model bench at the typical corner (ring with pfet plate keepers, fitted loop) gave an estimated 15.0 ps rms of jitter (from simulated sensitivities and device noise), of which 14.9 ps came from the tail current noise (bias path), 1.7 ps from the ring and under 0.5 ps from each other source. The specification allows 10 ps in total and the plan 3 ps for the bias.

## Cause

Two things add up. The tail current is still noisy: in the run's .noise of the tail, the largest contributors at 100 kHz are the ring's output mirror in the bias (xbias.xout_ring), the ring cell's iring diode (xring.xdring), xbias.xcq_snk, xbias.xcm1 and the resistors xbias.xrg7 to xrg10. About a third of the power at 100 kHz and 1 MHz is flicker, so larger mirror areas alone would not remove it. The loop also removes less of it at N = 16 than planned: band 6, the band nearest 800 MHz at vmid, reaches 800 MHz only at 1.0135 V, above vhi, where K_vco is 102 MHz/V. The loop's bandwidth there is 1.84 MHz (4.23 MHz at N = 8).

## What would meet it

Not fixed here. With the same tail noise, the fitted loop at N = 16 gives a bias share of 11.3 ps with the loop gain 1.5 times higher (2.8 MHz) and 9.5 ps with it doubled (3.9 MHz), so the loop alone does not reach the plan's 3 ps. The tail current's noise density has to fall by about 4 dB for 10 ps in total at the present bandwidth, and by about 14 dB for the 3 ps share. These scalings are estimates from the run's own tail noise spectrum passed through the fitted loop, with the loop gain scaled.
