Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that is in the
design now.

Well diodes stall the transient
-------------------------------
The kit's pw2dn and ps2dn cards carry a series resistance of 900e-12, which at an area of a few hundred
square microns becomes picoohms. With the p-well at zero bias against the deep n-well, which is the whole of
track, ngspice cut its time step to femtoseconds at the first hold entry of the whole circuit and never
finished an 8 us run. The bootstrapped switch now carries local copies of the two junction cards with the
series resistance left out (``bsw_pw2dn`` and ``bsw_ps2dn`` in cells/bsw.spice). Every other parameter is the
kit's. The whole circuit then runs at about 4.6 CPU-seconds a simulated microsecond.

Floating stack nodes in the clock generator
-------------------------------------------
The inner node of each nonoverlap NAND floats once both of its NMOS are off, and the falling gate kicked it
about 0.19 V below ground. The stress run at 1.98 V then found 2.17 V held across the upper device, above the
1.98 V limit of a 1.8 V device. A 30 fF MIM ballast on each inner node holds the kick to a few tens of
millivolts.

Open-loop gain at the swing ends
--------------------------------
The first amplifier had L = 0.5 um lvt loads with gm/gds near 20, and A0 came out near 50 dB. The input pair
and load are now 1.3 to 2 um long and the second stage 1 um.

Noise of the first amplifier
----------------------------
With Cc = 6 pF the noise row read 535 uV at ss_hot and 635 uV at ff_hot, dominated by the track-phase noise on
vx, which goes roughly as the excess noise factor times kT/Cc. Cc is now 10 pF with the input pair widened to
36/1.3 so that GBW holds, and the nulling resistor lengthened so that its zero moves into the left half-plane.

Slow edges in the clock generator
---------------------------------
The first delay stages ramped over about 7 ns, and slow edges reached the NANDs and p1e. Only the transistor
that ends a phase is now long, and three plain inverters sharpen each delayed edge.
