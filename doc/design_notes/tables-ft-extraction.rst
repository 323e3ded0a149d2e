fT extraction beyond the peak
=============================

The first full run of ``tables/sweep.py`` stopped on npn13G2 Nx=1 at 85 °C with Vbe = 1.000 V (about 5.6 mA), where \|h21\| never fell steeply enough to meet the slope test.

The extraction picks the lowest frequency at which \|h21\| falls at least 0.99 decade per decade. Well past the peak-fT current the device is in high injection, and the roll-off is no longer a single pole. Between 20 GHz and 60 GHz the slope levels out at about -0.989 and then turns flatter toward 100 GHz, so the 0.99 test never passed.

We made two changes. The slope test is now 0.98 decade per decade, which costs 1 % on an ideal single pole and was checked against the process specification's 40 GHz method (within 2 % from 0.2 mA to 4 mA). The rows also end at 1.5 times the model's stated current limit (3 mA per Nx for npn13G2), because points above that limit show nothing a design can use. A point that still fails the test stops the run with its device and Vbe.

The same run showed a second, smaller problem. On sg13_hv_nmos at L = 0.45 um the cross-check between the model's gm and the slope of ln(ID) differed by 3.2 % at Vgs = 0.2 V, where ID is about 26 pA and the solver's current tolerance shows in the slope. The check now covers only points above 1 nA, and the model's own gm is what the table holds at every point.
