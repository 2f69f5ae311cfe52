Nominal voltage
===============

A Kuijk core cannot scale its output, so the only freedom the trim has is where along R0 the
amplifier senses. One trim at 27 C sets the level and the temperature coefficient together, which
only works if the nominal output VNOM sits at the core's inflection voltage: the output at 27 C of
the gain R2/R0 that gives the smallest box from -40 to 125 C.

With the second trim temperature the output is VREF = (1 + k) x VEB1 + G x dVBE, where k is the
CTAT weight R1/R3a that culvref_ctrim sets and G = (R2 + x)/(R0 - x). The weight multiplies the
CTAT part, so the zero-TC output of the core becomes (1 + k) times the one without it, and VNOM
is taken at CTRIM's reset code, where k is the midpoint of its range (3.02 %).

ngspice drops the body temperature coefficient of ``res_xhigh_po``. The kit's card gives
tc1 = -1.47e-3 - 5e-7 x Rsheet (-2.47e-3 /K at 2 kOhm/sq) and tc2 = 2.7e-6 /K2 about 25 C. In
silicon the core current then rises faster with temperature, which lowers the inflection voltage.
We therefore compute it twice and set VNOM at the midpoint, so that the simulated and the silicon
boxes share the error.

Method
------

``scripts/inflection.py`` sweeps the emitter current of eight PNP units in parallel (Q2, 1 to
7 uA) and the temperature (-40 to 125 C in 5 C steps), with one unit (Q1) at four times that
current, at the typical corner. For each temperature it solves I x R0(T) = VEB1(4I) - VEB2(I),
with R0 set for 3 uA in Q2 at 27 C, either constant (as simulated) or with the card's tc1 and tc2
restored. The output is (1 + k) x VEB1 + (R2/R0) x dVBE with k at the reset code. Since k is a
ratio of two res_xhigh_po resistors it has no temperature coefficient of its own, in either case.
The gain with the smallest box gives the inflection voltage, and VNOM is the midpoint of the two,
rounded to 1 mV. The boxes in the table are those of a part trimmed to VNOM at 27 C by R0 alone.

Command: ``make nominal`` (``python3 scripts/inflection.py --corner tt``), typical corner.

============================  ===================  ===================  ========  ==============  ==============
PNP                           inflection, sim (V)  inflection, tc (V)   VNOM (V)  box, sim ppm/C  box, tc ppm/C
============================  ===================  ===================  ========  ==============  ==============
pnp_05v5_W3p40L3p40           1.2578               1.2305               1.244     41.3            37.8
pnp_05v5_W0p68L0p68           1.1747               1.1562               1.165     52.1            186.1
============================  ===================  ===================  ========  ==============  ==============

The core uses ``pnp_05v5_W3p40L3p40``: its box is the lower of the two, and its VNOM lies in the
1.2 V class (the W0p68L0p68 midpoint of 1.165 V would not). VNOM = 1.244 V is written once, in
``benches/nominal.spice``, which every bench and script reads. A test recomputes the midpoint and
checks it against that file.

How VNOM moved
--------------

The first core ran Q1 and Q2 at equal currents without the CTAT weight, and its inflection
voltages were 1.2274 V (simulated) and 1.2041 V (restored), so VNOM was 1.216 V. Two changes move
it to 1.244 V:

* Q1 now runs at four times Q2's current, to lower the core's noise gain. With k = 0 this alone
  gives 1.2210 V and 1.1945 V (midpoint 1.2077 V), because VEB1 at 12 uA has less curvature
  left for the PTAT term to cancel.
* The CTAT weight at its reset code multiplies both by 1.0302, which gives 1.2578 V and
  1.2305 V (midpoint 1.2442 V).

VNOM stays 16 mV inside vref_typical's 1.26 V, and the restored inflection voltage, the silicon
estimate, lies 14 mV below it, which CTRIM can take up in a part trimmed at two temperatures.
The one-trim box at VNOM is 41.3 ppm/C simulated and 37.8 ppm/C restored, against 38.2 and
33.4 ppm/C before, because the two inflection voltages now lie 27 mV apart instead of 23 mV.
