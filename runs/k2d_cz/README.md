# Rdac2 with the lead capacitor across Rz

The ideal loop (storvo/ideal.py) at the typical corner's element values, scaled to the loop scales
s = 0.70, 0.85 and 1.05, with and without Cz = 0.6 pF and for Rdac2 of 295 k and 278 k. Each figure is
the mean SNDR of three 4096-cycle records (tone bins 5, 6 and 7) at -6, -4 and -3 dBFS, and the peak
is the best of those means. The swing is the second integrator's largest peak over the nine records.
Made by `python3 scripts/k2d_cz_sweep.py fast` (and `slow`), which writes build/k2d_cz/fast.txt and
slow.txt; fast.txt and slow.txt here are copies of them.
This is a model run, not a transistor one.
