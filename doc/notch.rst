Switched-capacitor notch
========================

Design
------

The notch core is a fully differential switched-capacitor multiple-feedback (MFB) band-pass
whose output a damped switched-capacitor integrator, the summer, subtracts from the front-end
output. Both stages run on the same non-overlapping phases phi1 and phi2 at fclk = 2 kHz. The
input capacitors of both stages sample the front-end output x on the falling edge of phi1, so
both paths carry the same sample x[n]. The band-pass output settles in phi2 and the summer takes
it delay-free in that same phi2, together with the charge of x[n]. The notch zeros then lie on the
unit circle, at an angle set by capacitor ratios alone.

Every capacitor is a whole count of one MIM unit (cap_mim_m3_1, W = L = 4.5 um, 43.2 fF at tt).
Signals below are referred to vcm, which is the ground of every switched capacitor.

Band-pass
~~~~~~~~~

Each half of the band-pass has a floating node X, the op-amp input V (a virtual ground) and the
output Vo.

========= ============ ===================================== =====================================
Capacitor Units        phi1                                  phi2
========= ============ ===================================== =====================================
C1        150          fixed from X (top plate) to V         fixed
C2        78           fixed from X (top plate) to Vo        fixed
Cin       8            bottom plate to x, top plate to vcm   bottom plate to vcm, top plate to X
Cdamp     64           top plate with Cin's, bottom on vcm   joins X with Cin
Cloop     4            both plates to vcm                    bottom plate to Vo, top plate to V
========= ============ ===================================== =====================================

In phi1 the switched capacitors leave X and V, so the charge on both nodes is held and the
op-amp holds Vo. Let vX[n] and vo[n] be the values at the end of phi2 of cycle n, and
Cs = Cin + Cdamp. Charge conservation from the end of phi1 to the end of phi2 gives, at X,

    (C1 + C2 + Cs) vX[n] - C2 vo[n] = C1 vX[n-1] + C2 (vX[n-1] - vo[n-1]) - Cin x[n]

and at V

    C1 (vX[n] - vX[n-1]) = -Cloop vo[n]

With D = 1 - z^-1 this gives

    H(z) = C1 Cin D / (C1 C2 D^2 + Cloop (C1 + C2) D + Cloop Cs)

that is H(z) = n0 (1 - z^-1) / (d0 + d1 z^-1 + d2 z^-2), with n0 = C1 Cin,
d0 = C1 C2 + Cloop (C1 + C2 + Cs), d1 = -(2 C1 C2 + Cloop (C1 + C2)) and d2 = C1 C2.
This is the MFB's own form. It has one zero at DC and none at fclk/2.

Summer
~~~~~~

The summer has the op-amp input Vs and the output Vout.

========= ===== ===================================== =====================================
Capacitor Units phi1                                  phi2
========= ===== ===================================== =====================================
Sint      4     fixed from Vs to Vout                 fixed
Sx        8     bottom plate to x, top plate to vcm   bottom plate to vcm, top plate to Vs
Sbp       8     both plates to vcm                    bottom plate to the band-pass output, top plate to Vs
Sdamp     8     both plates to vcm                    bottom plate to Vout, top plate to Vs
========= ===== ===================================== =====================================

The top plates of Sx, Sbp and Sdamp share one node and one pair of switches. Charge at Vs gives

    (Sint + Sdamp) vout[n] = Sint vout[n-1] + Sx x[n] - Sbp vo[n]

so the output is N(z) L(z) with

    N(z) = a - b H(z),   a = Sx / Sdamp,   b = Sbp / Sdamp
    L(z) = Sdamp / ((Sint + Sdamp) - Sint z^-1)

L(1) = 1, and its pole Sint / (Sint + Sdamp) = 1/3 lies at 350 Hz.

Notch conditions
~~~~~~~~~~~~~~~~

The numerator of N is c0 + c1 z^-1 + c2 z^-2 with c0 = a d0 - b n0, c1 = a d1 + b n0 and
c2 = a d2. Its zeros lie on the unit circle when c0 = c2, which is the weight condition

    Sbp C1 Cin = Sx Cloop (C1 + C2 + Cs)

and then they sit at

    4 sin^2(w0 / 2) = Cloop Cs / (C1 C2)

independent of a and b. At the zero H = a / b, so b = a = 1 also gives the band-pass unity gain
there. A fixed capacitance Cp from X to ground leaves the centre unchanged and adds Cp to
C1 + C2 + Cs in the weight condition, which is why the floating node is held to top plates and
one switch.

Unit counts
-----------

tcl/notch.tcl computes the ideal transfer from the counts and searches them. The search holds
the summer at Sx = Sbp = Sdamp = 8 (a = b = 1) and Sint = 4, takes Cloop from 4 to 8 units, C1
and C2 up to 200, picks Cs and Cin from the two conditions, and keeps the smallest band-pass that
meets every rule, with the centre within 0.025 % and the weight within 0.05 %.

======================== ============ ====================
Figure                   Value        Rule
======================== ============ ====================
notch zero               49.992 Hz    within 0.1 % of 50 Hz
weight condition error   0            within 0.2 %
residual at fclk/40      -66.1 dB     (ideal op-amps)
band-pass Q (poles)      1.57         1.5 to 2.5
band-pass peak gain      1.003        unity
notch gain at 10 Hz      -0.065 dB
notch gain at 150 Hz     -1.37 dB     (with the summer pole)
summer pole              350 Hz       200 Hz or above
smallest capacitor       4 units      at least 4 units
MIM, differential total  30.8 pF      at most 40 pF
======================== ============ ====================

The band-pass poles sit at 46.2 Hz and its peak at 48.8 Hz, below the notch zero, because the
numerator has no zero at fclk/2. The notch is therefore slightly asymmetric, which costs
nothing at 10 Hz. Q = 1.57 is the smallest array that meets the Q rule. A lower Q also lowers the
sensitivity of the depth to centre errors (about 2 Q times the relative error). The MIM total
includes a load of 24 units on each band-pass output, which holds the op-amp's hold-phase
crossover down (see Failures).

Op-amp
------

sc_ota is a folded cascode with an lvt PMOS input pair (W/L = 8/4, n-well on the common
source), NMOS folding sinks of W/L = 6/8 and cascodes of 4/4, and a continuous-time
common-mode loop made of two lvt PMOS pairs that compare each output with vcm and steer current
into an NMOS diode (W/L = 2.6/8) that the folding sinks mirror. The diode's width is set so
that the sinks draw the input pair's and the output branch's currents with both sense pairs
balanced, which puts the outputs within 15 mV of vcm at rest. The sense pairs leave their linear range about
100 mV from vcm, and beyond it only that balance keeps the output common mode near vcm. A
stacked pair of long NMOS diodes (0.5/10 each) sets the n-cascode gate so the folding nodes sit
near 0.2 V, so the n cascodes stay 50 mV clear of vdsat down to an output of about 0.3 V. The ibias pin is a
diode-connected lvt PMOS that the bias block pulls 0.5 uA out of. The op-amp draws 1.91 uA at
tt, including that 0.5 uA.

The transmission gate uses nfet_01v8 and pfet_01v8 at W/L = 0.42/0.15. Its bodies need a supply,
so the cell has the ports a, b, ph, phb, vdd and vss.

Results
-------

Every figure below is from the schematic (xschem leaves, SPICE levels). The notch bench drives the
notch core from a bench source through 100 kOhm and 5 pF on each side, with the bias block and the
clock generator (clocked through 1 kOhm with 20 ns edges) in place. It settles from uncharged
capacitors and integrates over 0.12 to 0.32 s with the Hann weighting of the measurement library.
The table comes from the first-cut run with an unweighted window of 0.1 to 0.2 s, and the
weighted window reads 53.53 dB at tt.

=================================== =========== ========== ==========
Figure (notch bench)                tt          ss_cold    ff_hot
=================================== =========== ========== ==========
notch gain at 10 Hz (dB)            -0.071      -0.072     -0.070
notch rejection at 50 Hz (dB)       53.6        54.6       52.2
supply current with bias, clock     5.07        3.98       6.74
=================================== =========== ========== ==========

The op-amp loops run from the bias block itself, with the switches held by DC phase levels and
each stage loaded by its real next stage (the summer for the band-pass, 2 pF per output for the
summer). The figures come from ``signoff sim signoff/rosnotch.toml summer_loop bandpass_loop
--corner tt,ss_cold,ff_hot`` on the schematic op-amp.

=================================== =========== =========== ===========
Figure                              tt          ss_cold     ff_hot
=================================== =========== =========== ===========
band-pass pm_deg (phi1 / phi2)      85.2 / 90.5 85.7 / 94.2 84.4 / 90.1
band-pass cm_pm_deg (phi1 / phi2)   55.5 / 67.6 58.8 / 70.1 51.9 / 67.0
summer pm_deg (phi1 / phi2)         88.2 / 90.0 88.0 / 90.4 88.3 / 89.9
summer cm_pm_deg (phi1 / phi2)      69.4 / 71.2 69.3 / 71.8 69.6 / 70.8
band-pass loop gain at 10 Hz (dB)   75.5        74.3        76.4
summer loop gain at 10 Hz (dB)      73.7        73.2        74.1
sat_margin_mv at rest               137.2       132.2       148.1
band-pass sat_swing_margin_mv       136.8       131.8       147.7
summer sat_swing_margin_mv          128.8       84.4        100.5
=================================== =========== =========== ===========

The loop gains are those of phi2. The swing margins hold the differential output at either
sign of 200 mV (band-pass) or 550 mV (summer), in both phases, and take the tightest vds - vdsat
over the op-amp's saturated devices.

pm_deg and cm_pm_deg are the worse of the two phases. The differential loop is broken at the
op-amp inputs and measured by voltage and current injection, which is exact for a single loop
whatever the impedances on either side. The common-mode loop is broken at the op-amp outputs, by
0 V sources with current sources on the network side, while the common-mode sense pairs stay on
the amplifier side. Voltage injection does not open that loop, so it is taken from the current
ratio alone, which is the return ratio as far as the op-amp's output resistance is far above
the network's impedance at crossover. A scratch deck that broke the loop inside the op-amp, at
the gates of the folding sinks, agreed within 0.2 deg in both phases of both stages at tt. The
loop benches tie the op-amp inputs and the floating nodes to vcm through 1 TOhm, which sets the
operating point and is far above the capacitive impedances at crossover.

Open-loop DC gain of sc_ota, from a scratch deck outside the project (the op-amp in the
summer_loop network, its input offset by a DC source): 82.8 dB at tt, 82.4 dB at ss_cold and
83.2 dB at ff_hot for small signals, and 82.5 dB at tt averaged over the full 1.1 V of
differential output. No project bench prints it yet.

Mismatch
--------

The unit-count script computes the residual's one-sigma from the kit's MIM matching coefficient
(sw_mm_cmim, 0.47 % um), with each capacitor drawing its own deviation of 0.47 % um over its side
times the square root of its units, the two halves drawing apart and the differential output
averaging them (`tclsh tcl/notch.tcl`). The result is 0.079 % of the passband, -62.0 dB, against
the 0.1 % budget. Cloop, four units with a sensitivity of 1.76, carries most of it (0.089 % a
half), followed by cin, cx and cbp (0.036 % each), whose ratios move the residual one for one.

A short fixed-seed run of 8 samples gates CI (project row notch_core_mismatch, every sample at
least 40 dB), and `make notch-mismatch` runs 30. The 30-sample run on the schematic at tt gave
50.02 to 64.53 dB, every sample above 40 dB. Its mean-square residual, 0.216 %, against the
0.211 % of the nominal run, implies 0.048 % of mismatch residual. That lies within the spread
that 30 samples allow on this estimate, because the cross term between the nominal residual and
the mismatch alone moves it by about 0.07 %. The worst sample matches the nominal residual plus
1.3 times the computed sigma.

On the extracted core, where every unit is its own instance and draws its own deviation, the
same make target gave 42.23 to 48.41 dB over 30 samples at tt, every sample above 40 dB, about
a nominal 44.32 dB (0.608 %). The mean-square residual, 0.616 %, implies 0.097 % of mismatch
residual against the computed 0.079 %, and the worst sample lies 2.1 computed sigmas above the
nominal residual. The first 8 samples, which are the ones CI runs, lie between 43.19 and
45.98 dB. The extracted core's nominal residual is three times the schematic's, mostly from the
capacitance of the cdamp top plates (swp) to ground, which the layout document lists.

60 Hz mode
----------

Every coefficient of both stages is a capacitor ratio applied once a clock period, so the
transfer depends on frequency only through z = exp(j 2 pi f / fclk). Clocked at 2.4 kHz, the
same circuit puts its zeros at 60 Hz, and the band-pass poles and the summer pole move up by the
same factor of 1.2. The front end does not depend on the clock, but it has 208 us to settle in
each half-period in place of 250 us, which is a case of the settling bench. The 10 Hz gain moves
by less than 0.03 dB between the two clocks, and the response at 150 Hz gains about 0.03 dB,
because 150 Hz then lies at a smaller fraction of the clock.

The 60 Hz rows run the two-tone and clock-generator benches with their parameters fclk (the
clock) and notch_hz (the mains tone, fclk/40 unless given) set by the row's `at` key. The
two-tone window, 0.12 to 0.32 s, holds whole periods of 10 Hz and 60 Hz. The model bench runs
the model with the same parameters at both clocks.

The mode-switch bench changes the clock from 2 kHz to 2.4 kHz while the channel runs, with a
10 Hz and a 60 Hz tone at the electrodes. The clock is one source through 1 kOhm with 20 ns
edges, whose last 2 kHz pulse ends on its falling edge at 60 ms and which then continues at
2.4 kHz from a low half-period. The measurement (benches/lib/switch_settle.sp) takes the 60 Hz
gain in windows of 0.1 s (six periods of 60 Hz and one of 10 Hz, so the 10 Hz tone drops out)
that start at the switch and step by 1/240 s, against the 10 Hz gain of the last 0.2 s. The
figure is the end of the first window from which every later window holds 30 dB, measured from
the switch. Its floor is one window, 0.1 s, so it bounds the time from above.

Rows of the 60 Hz mode (`signoff sim signoff/rosnotch.toml BENCH --corner C --samples 0`, with
`--at fclk=2400` for twotone and for clkgen at tt):

=========================== ========= =============== ======== ======== ======== =====================
Row                         Unit      Limit           tt       ss_cold  ff_hot   Source
=========================== ========= =============== ======== ======== ======== =====================
gain_10hz_60hz_mode         dB        39 to 41        40.40    40.40    40.39    extracted notch core
rejection_60hz              dB        at least 30     43.73    45.25    43.08    extracted notch core
rejection_60hz_stretch      dB        at least 40     43.73    45.25    43.08    extracted notch core
mode_switch_settling        s         at most 0.2     0.1      0.1      0.1      extracted notch core
clock_nonoverlap_60hz_mode  ns        at least 100    257      447      184      schematic
model_gain_60hz_mode        dB        39 to 41        40.34    40.36    40.37    model
model_rejection_60hz        dB        at least 30     43.53    44.60    42.38    model
model_band_edge_60hz_mode   dB        at least -3     -1.306   -1.315   -1.290   model
=========================== ========= =============== ======== ======== ======== =====================

The decks and the model code that made these figures are those of commit 7617a40. A two-tone run
took 400 to 460 s of CPU time and a mode-switch run 325 to 360 s. The first window after the
switch already holds 38.2 dB at tt, and windows that start 40 ms or more after it read within
0.2 dB of the steady 43.7 dB.
