# Grouping the noise totals takes most of the model's run

A run of the model bench took 68 to 88 CPU-seconds, against about 17 s for its three ngspice runs. Grouping the whole DAC's per-generator noise totals with `measure.noise.block_shares` took 74 s when timed alone on the typical run's `noise_totals.txt`.

Cause: the whole DAC at code 512 prints about 12,800 distinct `onoise_total` names, 6,200 of them from the drivers and 5,400 from the extracted core. `generator_totals` keeps the names that no other name extends, and it finds them by comparing every name with every other, about 160 million prefix tests.

Fix: `measure/noise.py` sorts the names once and looks up `name + "_"` with a binary search (`bisect`). It finds the same 11,532 generators and the same shares in under 0.1 s on that file. A model run at typical then took 29 CPU-seconds, and the post-processing of `dac_noise`, which calls the same function on a file of the same size, lost its 74 s too.
