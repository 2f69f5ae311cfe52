Nominal voltage
===============

A Kuijk core cannot scale its output, so the only freedom the trim has is where along R0 the
amplifier senses. One trim at 27 C sets the level and the temperature coefficient together, which
only works if the nominal output VNOM sits at the core's inflection voltage: the output at 27 C of
the gain R2/R0 that gives the smallest box from -40 to 125 C.

With the second trim temperature the output is VREF = (1 + k) x VEB1 + G x dVBE, where k is the
CTAT weight R1/R3a that culvref_ctrim sets and G = (R2 + x)/(R0 - x). The weight multiplies the
CTAT part, so the zero-TC output of the core becomes (1 + k) times the one without it, and VNOM
is taken at CTRIM's reset code (k = 4.0 %, 32 steps of 0.125 %).

ngspice drops the body temperature coefficient of ``res_xhigh_po``. The kit's card gives
tc1 = -1.47e-3 - 5e-7 x Rsheet (-2.47e-3 /K at 2 kOhm/sq) and tc2 = 2.7e-6 /K2 about 25 C. In
silicon the core current then rises faster with temperature, which lowers the inflection voltage
by about 26 mV. The one-trim mode is the specification's, and its box must hold whichever law the
silicon follows, so VNOM is placed where the worse of the two laws' boxes is lowest over the
corners.

Method
------

The model (``scripts/model.py``, bench ``model``, ``make model``) composes VREF of the nominal part
at every TRIM code and temperature from block simulations at tt, ss_cold and ff_hot, once as
simulated and once with the card's tc1 and tc2 restored on every resistor. The one-trim part has
CTRIM at its reset code and the TRIM code nearest VNOM at 27 C, and its box from -40 to 125 C is
printed as box_simulated_ppm and box_restored_ppm. ``scripts/inflection.py`` (``make nominal``)
reads the three corners' ``build/model/<corner>/model.json``, steps VNOM from 1.220 to 1.260 V in
1 mV, and keeps the VNOM whose worst box of the six (three corners, two laws) is lowest. The part
trims to whole TRIM codes, about 2 mV and 4 ppm/C apart, so the worst box runs in steps and within
a step it falls only by its own division by VNOM. Boxes are therefore compared to 0.1 ppm/C, and
of equal ones the lowest VNOM is kept. Without the model's runs ``make nominal`` says so and prints
no VNOM.

The same script still computes the ideal core's inflection voltages at tt for both PNP sizes: it
sweeps the emitter current of eight PNP units in parallel (Q2, 1 to 7 uA) and the temperature
(-40 to 125 C in 5 C steps), with one unit (Q1) at four times that current, solves
I x R0(T) = VEB1(4I) - VEB2(I) with R0 set for 3 uA in Q2 at 27 C, constant or with tc1 and tc2
restored, and takes the output (1 + k) x VEB1 + (R2/R0) x dVBE with k at the reset code. The
gain with the smallest box gives the inflection voltage. Since k is a ratio of two res_xhigh_po
resistors it has no temperature coefficient of its own, in either case.

============================  ===================  ===================  ========  ==============  ==============
PNP                           inflection, sim (V)  inflection, tc (V)   midpoint  box, sim ppm/C  box, tc ppm/C
============================  ===================  ===================  ========  ==============  ==============
pnp_05v5_W3p40L3p40           1.2698               1.2422               1.256     40.8            38.3
pnp_05v5_W0p68L0p68           1.1858               1.1642               1.175     54.7            183.0
============================  ===================  ===================  ========  ==============  ==============

The core uses ``pnp_05v5_W3p40L3p40``: its box is the lower of the two, and its inflection
voltages lie in the 1.2 V class (the W0p68L0p68 midpoint of 1.175 V would not). The boxes in this
table are those of the ideal core trimmed to the midpoint by R0 alone.

The model's one-trim boxes at VNOM = 1.255 V (``signoff sim signoff/culvref.toml model --corner
tt,ss_cold,ff_hot`` on the tree of commit f71b4ea):

=========  ==================  =================  ==================
corner     TRIM code           box, sim ppm/C     box, tc ppm/C
=========  ==================  =================  ==================
tt         34                  40.04              39.13
ss_cold    34                  44.48              31.92
ff_hot     34                  34.24              48.53
=========  ==================  =================  ==================

VNOM = 1.255 V is written once, in ``benches/nominal.spice``, which every bench and script reads.
A test runs the placement on the three corners' model records of that run, kept in
``tests/cases/nominal/``, and checks the result against that file.

How VNOM moved
--------------

The first core ran Q1 and Q2 at equal currents without the CTAT weight, and its inflection
voltages were 1.2274 V (simulated) and 1.2041 V (restored), so VNOM was 1.216 V, their midpoint.
Q1 at four times Q2's current and the CTAT weight at 3.02 % then moved the midpoint to 1.244 V.

The CTRIM step then widened from 0.089 % to 0.125 % of k, so that the range of k covers the
spread of the parts' picked k over both resistor laws (the model's seed run), and the fixed leg
went, so the reset code now sits at k = 4.0 % instead of 3.02 %. That alone raises both inflection
voltages by about 1 % (table above). The rule changed as well: the midpoint of the ideal core's
two inflection voltages at tt left a worst one-trim box of 50.2 ppm/C on the model, at ff_hot
with the resistors restored (run I), so VNOM now balances the model's six boxes directly. At the
reset k of 4.0 % the worst box is 48.8 ppm/C at 1.253 and 1.254 V, where the nominal part trims to
TRIM 33 and the simulated ss_cold box binds, and 48.5 ppm/C at 1.255 and 1.256 V (TRIM 34, the
restored ff_hot box). The two balance between the codes, at about 46.3 ppm/C by linear interpolation,
which a whole code cannot reach. VNOM thus moved from 1.244 to 1.255 V.

The untrimmed VREF at the reset codes, the row vref_typical, follows the reset k and not VNOM:
1.2513 V at tt (``signoff sim signoff/culvref.toml vref --corner tt --samples 0``, commit
f71b4ea), 8.7 mV inside the row's 1.26 V, against 1.2438 V with the reset k at 3.02 %. Keeping it
8 mV inside is what limits the reset k, and with it how far the range of k reaches (see the
reasons in ``scripts/ctrim_gen.py``).
