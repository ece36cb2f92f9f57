Design notes
============

Each design failure met on the way to the first-cut schematics, with its cause and its fix.
The figures come from schematic runs of the named bench.

Front end, pseudo-resistor and bias
-----------------------------------

A pseudo-resistor of lvt devices could not be biased by a replica. An lvt half of 0.42 um /
20 um conducts 70 fA at zero gate drive at tt and 14 pA at ff_hot, while each half must carry
about 33 fA for 0.5 Hz with 0.2 pF of feedback capacitance. A diode-connected replica then sat
at a few millivolts and stopped working as a diode, and the corner read 1.3 Hz at tt. The
halves and replicas are standard-threshold pfet_01v8, which carry that current at a source-gate
voltage of 0.27 to 0.45 V across the corners. The replica stack from vcm fits below vcm with the
sink still in saturation at ss_cold. Wide replicas in another width bin did not track the
narrow halves (their current ratio moved by a factor of two over the corners), so each replica
is made of parallel copies of the half itself.

The operating point failed at ss_cold with NaN voltages whenever an nfet_01v8 of 0.42 um /
20 um sat at zero current. Its ss model reports a negative Pclm at that geometry. These devices
are now 15 um long, and the start-up bench at ss_cold runs from the zero-current state.

The common-mode feedback first left the outputs 40 to 70 mV from vcm, because the diode and
the folding sinks were in different width bins and did not mirror at their drawn ratio. The
sinks are now eight copies of the diode. A first common-mode loop with wider sense pairs had
42 deg of margin, with its crossover at the pole of the sink gates. Longer sense pairs
brought it to 54 deg at tt.

The CMFB tail sources first had 23 mV of saturation margin at ss_cold. The lvt current unit
was widened from 2 um to 4 um at 4 um length, and the margin became 102 mV.

Transient runs of hundreds of seconds gave a middle node of the pseudo-resistor at -1.75 V.
ngspice's default abstol of 1 pA is far above the femtoampere currents that move these nodes,
and trapezoidal steps of seconds rang on them. cm_step sets abstol 1e-18, chgtol 1e-20 and
Gear integration. The 2 Hz bench moved by less than 0.01 dB when abstol and chgtol were
tightened the same way, so it keeps the configured tolerances.

ngspice's BSIM4 gives the pseudo-resistor halves almost no noise at zero drain-source voltage
(27 nV input-referred for each half, against about 1 uV from 4kTG). The noise bench therefore
adds an estimate from the measured corner, 4kT times 2 pi f_hp Cf across each feedback
capacitor, to the .noise figure and to the fold-over estimate, in root sum of squares.

The front-end benches first loaded each output with 2 pF of MIM, a stand-in for the notch
core's sampling capacitors while the notch was still being sized. The real load is 16 units
(0.69 pF) through a switch in phi1 and only wiring in phi2. With it the common-mode margin fell
to 46.0 deg at tt and 43.7 deg at ff_hot in phi1, and to 35.8 and 33.9 deg in phi2, and the
closed-loop bandwidth rose to 11 to 22 kHz. The benches now carry the sampling capacitors
through a transmission gate, frontend_loop reports the worse switch state, and the front end's
own load went from 12 to 30 units, which gives 51.1 deg at ff_hot in phi2. Longer common-mode
sense pairs (L = 20 um) with a 20-unit load were tried and left 16 mV of saturation margin at
ss_cold. The heavier load slows the settling at ss_cold to 0.089 %.

The settling row then missed at ss_cold, 0.089 % against 0.05 %, because the kick that the
sampling capacitors give both outputs is taken up mostly by the common-mode loop, which is
slowest there. Raising only the tail to 2.5 uA, with folding sinks of nine diode copies to
match it, gave 0.018 % at ss_cold but cut the common-mode margin at ff_hot from 51.1 deg to
46.2 deg, since the extra sink copy both raised the loop gain and loaded the sink gates. Every
current of the amplifier was then raised by a quarter through its reference instead (1.25 uA
from the bias block into a reference diode of four copies), so that the mirror ratios and the
common-mode loop's pole positions scale together. The settling reads 0.018 % at ss_cold, the
common-mode margin 51.6 deg at ff_hot, and the supply current rose from 10.1 uA to 12.1 uA at
tt (settle, frontend_loop and twotone, `signoff sim` at each corner, schematic). The saturation
margin at ss_cold fell from 102 mV to 69 mV.

At the crossing of ss transistors with low resistors and capacitors (1.62 V, 0 C) the CMFB tail
source MPC0 then kept only 10 mV of saturation margin (frontend_loop, corners/crossings.toml).
The low resistors raise the bias current, and the 1 um wide sense pairs above it need a large
source-gate voltage because of their narrow-width threshold. Sense pairs of 2 um restored
83 mV but cut the common-mode margin at ff_hot to 45.2 deg, and 2 um by 20 um left 4 mV,
since the width-to-length ratio sets the drop. Pairs of 1.5 um by 10 um give 54.7 mV at that
crossing and 108.6 mV at ss_cold, with a common-mode margin of 47.8 deg at ff_hot (the worst of
the sign-off corners and crossings run), settling of 0.017 % at ss_cold and a CMRR of 74.37 dB
worst of 30 samples at tt (`signoff sim`, schematic).

With the clock at 2.4 kHz phi1 lasts 208 us, and the settling error at ss_cold read 0.111 %
against 0.05 % (0.0287 % at 2 kHz), because the sampling kick decays with a time constant of
about 31 us, set by the common-mode loop at ss_cold. The settling bench now takes the clock
frequency as a parameter, and the row at 2.4 kHz runs it through the row's own parameter. The
bias block's front-end output went from five to six units (1.25 to 1.5 uA), which raises every
current of the amplifier by a fifth with the mirror ratios unchanged, as the earlier step of a
quarter did. The error at 2.4 kHz and ss_cold read 0.0347 % (settle, ss_cold, fclk 2400), and the
common-mode margin at ff_hot 48.1 deg (frontend_loop).

Output swing of the front end
-----------------------------

With 5 mV peak at 10 Hz and 1 mV of 50 Hz at the electrodes, the front-end outputs stand up to
about 650 mV apart, and row frontend_range_saturation (input_range) read 34.8 mV at tt (xmn12),
34.0 mV at ss_cold (xmpc5) and -43.9 mV at ff_hot (xmn12). Two causes were found. The folding
nodes sat at 0.245 V at tt and 0.28 V at ff_hot, while the sink needed only about 0.13 V, so the
output nfet cascode ran out of drain voltage on the low side. And both common-mode sense pairs
switch fully once each output is about 0.2 V from vcm. The output common mode is then held only
by the small difference of the two tail currents, and at ss_cold it rose from 0.666 V to 0.788 V
at the peak, which took the high side of the pfet cascode and the tail of the sense pair with
the high output out of saturation.

The attempts were judged by hand first, with an operating-point sweep of fe_ota on the bias
block whose input pair is driven apart by a DC source until the outputs stand 530 mV and 650 mV
apart, either sign. On the old design that sweep gave 37.5, 34.9 and -47.2 mV at the three
corners, within 10 mV of input_range. The common-mode margin comes from frontend_loop and the
noise from the noise bench (`signoff sim`, schematic).

=============================================== ========= ========= ========= ===============
Attempt (sweep margin, mV)                      tt        ss_cold   ff_hot    Outcome
=============================================== ========= ========= ========= ===============
1. cascode gate diode 0.8 um wide, was 0.42 um  61.9      22.5      40.1      dropped
2. as 1, sinks 4/8 um, cascodes 16/2 um, sense  72.6      70.7      77.2      dropped
   pairs 3/10 um, wider dump and pcas diodes
3. as 2, sinks 2/4 um                           69.9      67.7      75.5      dropped
4. as 2, sinks 3/6 um, sense pairs 2/10 um      71.8      69.9      74.8      dropped
5. as 2, sense pairs 2/10 um, three of the      72.4      70.7      74.5      on trial
   eight sink units on a fixed gate line
=============================================== ========= ========= ========= ===============

Attempt 1 lowered the cascode gate alone, and the folding nodes fell to 0.17 V at tt. It could
not close ff_hot, where the sink and cascode saturation voltages (0.132 V and 0.094 V) and two
margins of 50 mV add up to more than the 0.31 V that the low output reaches, and ss_cold kept
the common-mode rise (22.5 mV on xmp8). A 0.7 um diode gave 76.6, 27.2 and 21.4 mV, and a 1 um
diode 39.8, 14.2 and 36.8 mV, where the sinks ran short instead.

Attempt 2 lowered both saturation voltages with wider devices, raised the pfet cascode gate
(MPB2 1 um / 16 um, was 0.5 um) to give the high side room, widened the dump diode so that the sense
device on a low output keeps its drain voltage, and widened the sense pairs so that a tail
stays saturated when one device carries all of it. Every margin held, but the common-mode
phase margin fell to 33.0 deg at tt and 30.9 deg at ff_hot, since the sink gates carried twice
the capacitance and the pairs had more gain. Attempt 3 halved the sink gate area instead and
gave 60.4 and 58.0 deg, but the flicker noise of the smaller sinks took the input noise from
12.66 to 19.79 uVrms at tt, over the project's 15 uVrms stretch row. Attempt 4 sized the sinks
between the two (3 um / 6 um) and left 44.99 deg at ff_hot with 2 um sense pairs, 41.4 deg with
3 um pairs, and 42.4 mV on the tail xmpc5 at ss_cold with 1.5 um pairs. Moving the pfet cascode's
gate current off the sink gate line brought the 2 um case to 45.76 deg, still too close.

Attempt 5 takes three of the eight units of each folding sink off the common-mode loop. They
hang from their own gate line nf, a diode of one unit fed by one lvt current unit, so the loop
drives the gates of ten units instead of seventeen and its gain falls by three eighths. The
sinks are 4 um / 8 um, which lowers the noise, and the pfet cascode's gate diode now takes its
current from a copy of the nfet cascode's gate diode rather than from the sink gate line. The
common-mode margin reads 55.9 deg at tt and 54.1 deg at ff_hot, and the noise 10.83 and
11.68 uVrms. input_range then gave the margins in the table below (`signoff sim
signoff/rosnotch.toml input_range --corner CORNER`, schematic). The sense-pair tail at ss_cold
still reads about 9 mV lower in the transient than in the sweep.

======================================= ========= ========= =========
input_range figure                      tt        ss_cold   ff_hot
======================================= ========= ========= =========
frontend_sat_mv                         69.77     61.77     74.18
tightest device                         xmn10     xmpc5     xmn12
range_shift_db                          -0.038    -0.023    -0.075
======================================= ========= ========= =========

The same sweep at the crossings of corners/crossings.toml gives at least 72.4 mV everywhere
except ss with low passives, where the sense-pair tail keeps 20.3 mV at the 650 mV peak (it read
-70.7 mV before). The low resistors raise the bias current there. No row judges the swing at
the crossings.

Attempt 5 is not in this revision. Its whole-channel runs were not finished (the two-tone bench
at tt was not run, and cm_step at tt did not end within 30 minutes on a loaded machine), and it
lowers the front end's 10 Hz gain by about 0.15 dB (frontend_loop 40.27 dB at tt, was 40.42 dB),
which is not yet explained. fe_ota stays as it was, and frontend_range_saturation stays open with
its figures of the old design.

Attempt 5 was not rebuilt in the revision that added the bootstrapped pseudo-resistors and the
restoring path, and its gain drop is still unexplained. That revision raised the front-end bias
from 1.25 to 1.5 uA for the settling row at 2.4 kHz, which raised the saturation voltages, and
frontend_range_saturation then read 12.5 mV at tt and -30.1 mV at ss_cold (input_range, `signoff
sim`, schematic). The row stays pending.

At 1.5 uA the sweep gave 9.3, -12.6 and -74.9 mV at the three corners (xmn11 at tt and ff_hot,
xmp8 at ss_cold), against 12.5, -30.1 and -60.1 mV in input_range. Attempts 6 to 11 start from
that design and were judged with the same sweep, at 530 mV and 650 mV either sign.

=============================================== ========= ========= ========= ===============
Attempt (sweep margin, mV)                      tt        ss_cold   ff_hot    Outcome
=============================================== ========= ========= ========= ===============
6. sinks and their copies 4/8 um, cascodes      -6.3      17.3      -79.9     dropped
   16/2 um, pfet cascode gate diode 1/16 um
7. as 6, sense pairs 2/10 um                    -1.7      45.6      -79.7     dropped
8. as 7, nfet cascode gate diode 0.8/15 um      89.4      45.6      1.6       dropped
9. as 8, diode 1/15 um, sense pairs 3/10 um     96.5      84.8      33.9      dropped
10. as 9, diode 1.3/15 um                       67.2      65.4      71.4      dropped
11. as 10, three of the eight sink units of     67.1      65.3      71.3      adopted
    each side on the fixed gate line nfix
=============================================== ========= ========= ========= ===============

Wider sinks and cascodes alone (6) left ff_hot where it was, because the nfet cascode's gate
diode held the folding nodes up and the low output reaches only 0.31 V there. Wider sense pairs
(7, 9) keep the common-mode tails saturated when one device of a pair takes the whole tail, which
closes ss_cold. A wider cascode gate diode (8 to 10) lowers the folding nodes until the sinks,
rather than the cascodes, are the tightest devices at every corner. Attempt 10 cut the
common-mode phase margin to 31.1 deg at ff_hot (frontend_loop), as attempt 2 did. Attempt 11
takes three of the eight units of each sink onto nfix, a diode of one sink unit fed by one lvt
current unit from ibias, as attempt 5 did, so that the common-mode loop drives ten sink units
instead of sixteen. The common-mode margin came back to 51.8, 54.5 and 49.7 deg at tt, ss_cold and
ff_hot, and the front end draws one more current unit (0.375 uA at tt).

The 10 Hz gain falls by about 0.16 dB, as it did in attempt 5 (frontend_loop 40.39, 40.36 and
40.33 dB, against 40.55, 40.54 and 40.47 dB). The cause is the amplifier's own gain. At tt the
folding sinks now stand at 0.155 V instead of 0.265 V, near the edge of saturation, and their
output conductance per unit is four times higher. The wider pfet cascode also leaves the output
sources less drain voltage. From the small-signal figures of the sweep's operating point at tt,
the output resistance falls from 334 MOhm to 121 MOhm and the open-loop gain from 78.7 dB to
69.9 dB, which leaves a loop gain of about 29 instead of 79 around the feedback factor of 1/109,
and a closed-loop error of 0.29 dB instead of 0.11 dB.

Attempt 11 is in this revision. input_range gave 65.9 mV at tt (xmn10), 57.7 mV at ss_cold
(xmpc5) and 71.2 mV at ff_hot (xmn10), with range_shift_db of 0.0081, 0.0062 and 0.0106 dB
(`signoff sim signoff/rosnotch.toml input_range --corner CORNER --samples 0`, schematic). The
ss_cold run predates the addition of the nfix sinks and their current unit to the list of
devices that the margin covers, and those sinks read the same drain voltage as xmn9 and xmn10.
The common-mode tail at ss_cold again reads lower in the transient than in the sweep, by about
27 mV. Settling at ss_cold reads 0.0070 % at 2 kHz and 0.0346 % at 2.4 kHz, and the input noise
10.67, 10.59 and 11.52 uVrms at tt, ss_cold and ff_hot (settle and noise, same command form).

Input common-mode path
----------------------

The first reset switch was an nfet_01v8 from each amplifier input to its output. Its junction
on the input leaked 72 fA to the substrate at ff_hot, and the standing common mode of the inputs
moved from +0.9 mV to -16.2 mV against vcm, through the pseudo-resistors. The device at the input
is now a pfet_01v8_lvt with its n-well on vcm, so that junction sits within a few millivolts of
zero bias. The standing level went back to +0.88 mV.

With that pfet alone between input and output, a -300 mV electrode step drove one output to
vdd, 1.16 V above the n-well, and the forward-biased junction pulled vcm up by about 230 mV.
Both inputs then read 250 mV below vcm, neither input moved far from the other, and the detector
never fired. An nfet on the output side of each switch now keeps the outputs off that n-well.
The node between the two devices then floated once the switch opened, to -0.16 V on one side and
1.10 V on the other, which forward-biases the nfet junction and the pfet's n-well. A third nfet
holds it at vcm while the switch is open.

The first detector window was n Ut ln 2, 20 to 29 mV over the corners. The standing common mode
of the inputs is set by the common-mode feedback's own offset, and over five mismatch seeds at
ss_cold it ranged from -12 mV to +17 mV, against high edges of 15 to 22 mV in six seeds of the
detector. A sample outside the window would have held the reset closed for good, shorting the
feedback capacitors. The current ratio went from 2 to 6, which puts the edges at 56 to 74 mV.

The first overload and recovery decks compared the reset line with v(vdd)/2 while the .save
lines left v(vdd) out, so the release time failed to measure. Both decks now save it.

The overload bench first ran with trapezoidal integration at its 0.1 ms step. While the reset
is closed the amplifier is a unity-gain loop near 0.6 MHz, on which those steps ring, and a
probe deck with no tone left the outputs 0.47 V apart 1 ms after the release. With a 1 us limit
the same deck gave 1.7 mV, and with Gear integration at 0.1 ms 1.1 mV.
The overload bench now uses Gear integration, as cm_step does.

Electrode steps of 10 to 80 mV on one electrode saturated the front end but left the inputs
inside the single-input window of cm_detect, and the gain came back only through the
pseudo-resistors, 9 s after 50 mV at tt. A second detector, swing_detect, asserts the reset
while the outputs stand far apart. In its first form node sw fell only as far as the inverter
threshold. The reset then closed, the outputs collapsed to vcm within microseconds, the stacks
stopped, and sw was left at the threshold, so the reset opened again 0.62 to 0.81 ms after each
step (overload at tt). The gain recovered, but a node resting at a gate threshold can chatter
with noise. A 0.5 pF capacitor from the squared output ok back to sw now kicks it a third of vdd
past the threshold at each edge, and the reset stayed closed 27 to 30 ms at tt.

In that form the stacks pulled sw down from a pfet pull-up. After a 20 mV step at ss_cold the
outputs stood only 1.1 V apart (1.52 V and 0.42 V), the stack's own source sat near 1 V, and sw
stopped at 0.87 V, above the inverter threshold, so the reset never closed and the gain took 5 s
and 7 s to come back through the pseudo-resistors (overload at ss_cold). The stacks now draw
their current from a pfet diode whose copy pulls sw up against the vpr sinks, so sw swings from
rail to rail whatever the output levels, and the same step closes the reset 75 ms after it
(scratch run of the overload deck at ss_cold).

With 300 mV of 50 Hz common mode on both electrodes the 10 Hz gain fell by 2.0 dB at tt and
ss_cold (0.7 dB at 200 mV). The input-side half of each pseudo-resistor took its gate bias from a
replica hung from vcm, while its source, the amplifier input, followed the electrode common mode
at 99 %, so the half turned on over part of every mains period and the high-pass corner rose.
The replica now hangs from copy, a low-impedance copy of the input: an lvt follower on the input
and a matched lvt diode below it, each carrying about 0.4 nA from ten vpr units, so that the
follower's level shift cancels. The n-wells of the replica and the upper clamp sit on copy too.
With them on the follower's output (boot) the operating point failed at tt, and with the
follower at 40 pA its lvt leakage at ff_hot exceeded the bias and copy fell 50 mV below the
input. With the input-side half's well on copy as well, frontend_loop found no high-pass corner
at ff_hot (about 2 mHz in an AC run by hand): there the half's channel is nearly off, because its
replica's drain junctions leak more than the replica current, and the feedback path from the
middle node ran through the half's drain-to-well junction, which then ended on copy. That well
is back on the input. The shift at 300 mV is 0.006 dB at tt and 0.003 dB at ss_cold (cm_mains).

Slow electrode drift fired the feedback-capacitor reset: at tt a 50 mV/s common-mode ramp reached
the detector's window twice in 3 s, and 0.5 V/s five times a second at every corner, each time
clearing the differential output. The pseudo-resistors restore at most about 1.5 mV/s. cm_restore
now pulls the common mode back with equal currents into both inputs once it leaves a dead band of
n Ut ln 3 (about 0.6 of the reset window), about 40 pA a side at tt against 11 pA for 0.5 V/s on
21.9 pF, and it is off at rest. In its first form the restoring sinks were 4 um wide, and their
drain junctions on the inputs leaked 0.45 pA at ff_hot. The standing level went to -39 mV, where
the restoring sources held it, against +0.7 mV before. The restoring devices are now 0.42 um wide,
and the standing level reads +3.7 mV at ff_hot (cm_window).

The first cm_restore switched its restoring devices by driving their sources with CMOS
inverters. At rest one device of each inverter was fully on at zero current, and the noise
bench's fold-over term came out NaN, from some bands above 14 kHz. Pull-ups and pull-downs that
are current sources fixed the noise run but lost to the comparators' output levels, which stop
at the tail node (about 0.3 V) and leave the restoring sinks and sources both on, 9.6 pA each
against each other at tt. The inverters now pair a current source of about 70 pA with a long
0.5 um / 20 um switch. The restoring devices are drawn with their far terminal as drain, so that
they sit in forward mode when off, and 0.42 um / 20 um devices, which gave NaN as well, were
widened to 0.5 um.

With cm_restore in place the operating point failed in 2 of the 30 mismatch samples of the
CMRR bench at tt (samples 3 and 9). The circuit has a solution there with the restoring path
off. With the four restoring devices taken out, the inputs stand 7.3 mV and 8.8 mV above vcm,
and a DC sweep of sample 3 with both inputs forced together puts the comparators' edges at
+40 to +45 mV and -35 to -40 mV, so neither comparator is near its edge at the standing level.
With the restoring devices in place and their source lines held at vdd and vss by fixed sources,
which opens the loop, sample 3 still failed. The failure lies in the way ngspice reaches the
solution. Both gmin stepping methods failed, and source stepping stalled with the supply near
0.36 V, with nodes of cm_detect, the bias block or the inputs still moving. gmin stepping starts
with the femtoampere inputs pulled towards ground, where the reset and the restoring path both
act, which is the likely reason why its steps fail on the way back to the state at rest.

A sink of one vpr unit on the series node of each reset NAND, which floats while both of its
nfets are off, let samples 3 and 9 converge in a copy of their decks. Netlisted into cm_detect
and swing_detect, it moved the mismatch draws, and 5 of 30 samples failed (3, 9, 19, 20 and 25),
so it was dropped. A starting guess of the state at rest (inputs and outputs at 0.65 V, both
resets open, the restoring lines off) lets the first Newton solve converge in all 30 samples,
and two of them still go through true gmin stepping. It is in the front-end nodeset that every
front-end bench includes. The CMRR reads 73.48 dB worst of 30, 73.99 dB in sample 9 and
85.93 dB in sample 3 (`signoff sim signoff/rosnotch.toml cmrr --corner tt --samples 30`,
schematic). gmin stays at 1e-15 and the transient fallback stays off. With fe_ota resized (see
Output swing of the front end, attempt 11) the same run reads 72.86 to 95.48 dB.

cm_window's mismatch run at tt failed its operating point in sample 3 in the same way, with
nodes of the detector copies and of the front end's cm_detect still moving near 0.36 V of
supply. The same sample failed with the earlier starting guess, and nodesets of the copies'
state did not mend it, so frontend_reset_window_mismatch is not measured.

With its devices mismatched, cm_restore turned mains common mode and drift into differential
charge on the feedback capacitors. Its dead band (n Ut ln 3, about 40 mV) lies well inside the
common mode that the inputs follow, so its sinks and sources conducted on every half period of a
100 mV mains common mode. Each line current was split between two single 0.42 um / 1 um
devices, whose threshold mismatch sent a differential current into 0.2 pF, which the
pseudo-resistors could not take back, and the outputs walked to the rails until swing_detect
closed the reset. The mismatch runs of cm_mains (100 and 300 mV peak) and cm_drift (0.5 V/s of
either sign, the body floating on 1 nF) at tt over 10 fixed-seed samples read, before the
change, a 50 Hz rejection of 19.8 to 53.0 dB, 6 to 27 reset firings in 1 s and a 10 Hz gain
shift of 2.9 to 19.9 dB under mains, and 1 to 4 firings with a gain shift of 3.9 to 13.1 dB
under drift (``signoff sim signoff/rosnotch.toml cm_mains cm_drift --corner tt --samples 10``,
commit 83ea820). The nominal runs showed none of it, since the two devices of each pair carried
equal currents there. A path of tens of picoamperes into the inputs can't match to the 0.2 %
that a quiet baseline needs, so cm_restore was taken out. A lead bias of 50 MOhm from each pad
to vcm now defines the potential of the floating body, and a drift of the half-cells moves the
body rather than the pads. The same runs then read 81.4 to 97.2 dB, no firing and at most
0.028 dB under mains, and no firing and at most 0.006 dB under drift. Without cm_restore the
operating point of cm_window's mismatch run converges in all 30 samples at tt, where three failed
with it. With the restoring path in place cm_step had read 3.2 to 4.5 s, because the inputs took
seconds to settle through the pseudo-resistors after the step from 0 to vdd, and overload 7.2 s
at ss_cold, where the -20 mV step did not close the reset. They now read 0.027 to
0.056 s and 0 s on the front end as built. Neither slow case was traced further.

The lead bias was first one res_high_po device of 50 mm per side. The noise bench's fold-over
term then read NaN, from the bands at 8 kHz and above, while an ideal 50 MOhm resistor gave
4.90 uVrms. Twenty series units of 2.5 mm each give 4.90 uVrms as well, and the lead bias is
built that way.

With cm_restore gone, a 12-sample cm_mains run at ss_cold still missed the CMRR at 300 mV: 64.9
to 87.0 dB, three samples below 70 dB, against 75.3 dB or more at 100 mV. At 1.8 V of supply the
worst sample (5) read 79.8 and 78.5 dB, while taking the clamps or cm_detect off the inputs in
its deck changed nothing (64.86 and 64.88 dB). The tail of fe_ota, eight lvt units of 4 um /
4 um at 0.11 V of saturation voltage, left saturation at the positive peaks of the common mode
(-28.6 mV of margin), and with it the mismatch of the input pair turned the common mode into a
differential signal. The fix widens every lvt current unit on ibias (the diode, the tail, the
output-branch sources, the common-mode tails and the two bias units) together, so that all
currents stay as they were. Sample 5 at ss_cold, 300 mV:

========================== ============= ==================
Unit width                 50 Hz CMRR    tail margin at peak
========================== ============= ==================
4 um (before)              64.9 dB       -28.6 mV
8 um                       69.0 dB
16 um                      72.3 dB       14.1 mV
32 um (built)              75.5 dB       27.0 mV
========================== ============= ==================

The 32 um units gave 74.1 to 99.2 dB over the same 12 samples at ss_cold (``signoff sim
signoff/rosnotch.toml cm_mains --corner ss_cold --samples 12``, scratch clone of this change).
Their returns diminish, since the tail is in weak inversion by then.

The same mismatch run at ff_hot, taken to 10 samples, then failed in three: the reset fired once
in samples 6, 7 and 9 at 300 mV, and sample 7 read 56.0 dB with a gain shift of 4.6 dB. In
sample 7 the outputs walked apart at about 1 V/s until swing_detect closed the reset, while the
inputs' mean level fell by about 90 mV. Two elements on the inputs rectified the 300 mV swing at
70 C. Each common-mode clamp, one pfet diode from the input to vcm, conducted on every peak, and
the two inputs' clamps did not match. The reset pfet's drain junction on the input, in an n-well
on vcm, was forward-biased by 0.3 V on every positive peak. In sample 7's deck, with the clamps
disconnected no reset fired; in the nominal ff_hot deck, with the reset pfets' wells moved off
vcm the mean level settled at -33 mV instead of passing -90 mV. Each clamp is now two diodes in
series, and each reset pfet's well sits on copy, the pseudo-resistor's image of its input, which
pseudo_res now brings out. The 10-sample runs at the three corners then read 75.7 to 100.3 dB at
tt, 71.1 to 98.2 dB at ss_cold and 78.4 to 104.6 dB at ff_hot, with no firing and at most
0.023 dB of gain shift (``signoff sim signoff/rosnotch.toml cm_mains --corner tt,ss_cold,ff_hot
--samples 10``). The added devices moved the mismatch draws, so these samples are not the
earlier ones.

With the two-diode clamps the noise bench's fold-over term read NaN again at tt, in the band
just above 40 kHz alone, while the output density there was finite. ngspice integrates each
device's density between the points of a band on a log-log scale, and one device's share gave
NaN. The fold-over include now sums each band's own output density by the trapezoid rule
(benches/lib/fold_band.sp), which agreed with ngspice's total within 0.01 % on a resistor and
capacitor deck, and the noise tests of the include pass unchanged. The estimate reads 10.51,
10.44 and 11.08 uVrms at tt, ss_cold and ff_hot.

In the clean-clone CI run of commit 649bff8 the operating point of the mode-switch bench failed
at ff_hot: dynamic and true gmin stepping and source stepping all failed, while the two-tone
bench at the same corner converged through true gmin stepping. More gmin and source steps, or
nodesets of the clamps' middle nodes, did not help. A starting guess of the front end at rest
(inputs at 0.65 V, both resets open), as the front-end benches already take, lets the first
Newton solve converge, and it is now in the channel benches' start include. The mode-switch
bench then read 40.24 dB, 44.03 dB and 0.1 s at ff_hot, and the two-tone bench 40.221 and
43.974 dB against 40.221 and 43.962 dB without the guess. The clean-clone CI run of commit
ad043e6 read the same figures at ff_hot.

Notch core
----------

The first folded cascode reached only 69 dB. The folding nodes sat at 0.17 V, so the NMOS sinks
were near the edge of saturation, and the 1 um input devices had a low output resistance. A
stacked pair of long NMOS diodes for the cascode gate raised the folding nodes to 0.3 V, and the
input pair went to L = 4 um, which gave 85 to 87 dB over the corners.

The 0.42 x 20 um nfet_01v8 bin stops ngspice at ss with a negative Pclm. The bias diodes are
0.5 um wide instead.

The band-pass common-mode loop had -22 deg of margin in phi1. In that phase the switched
capacitors leave the outputs, and the only load left is C2 in series with C1, which floats in
common mode, so the common-mode loop crossed far above its second pole. A fixed load of 24
units on each band-pass output brought it to 56 deg, and the differential margin in phi1 from 54
to 86 deg. The summer needs no fixed load while its outputs drive the channel's 2 pF.

The quadrature measurement first took a window that ran past the end of the transient and
returned half the amplitude without an error, because meas integrates only over the data it has.
It now checks the window against the time axis. The pick of the worse margin passed silently
when one margin was missing. The margins are now composed into a vector whose length is checked
against the number expected, because a list entry past the end expands to nothing in ngspice.

The common-mode loop was first read from the op-amp's vcm pin, as T = H / (1 - H) with H the
transfer from that pin to the output common mode. With stand-ins for the bias block this gave
76.4 deg for the band-pass in phi2. Once the bench ran from the bias block, whose vcm node has a
finite impedance and also feeds the switched capacitors, the source at the pin moved the network
as well, and the band-pass figure in phi2 read 399.65 deg, which is no margin at all. The
summer's read 65.3 deg. Only the pick of the worse phase hid it, since phi1 gave the smaller
figure. The loop is now broken at the op-amp outputs and measured by current injection. The
phi1 figures hardly moved (56.2 to 56.0 deg, 69.7 to 69.4 deg). In phi2 the band-pass now gives
69.6 deg and the summer 71.8 deg. The band-pass figure is 6.4 deg below the stand-in one, because
the output common mode reaches vcm through the network and comes back through the sense pairs'
reference; with vcm held by an ideal source in a scratch deck the same measurement gave 76.0 deg.

In ngspice control code, @$d[vds] with the device name in a variable returned the device width.
The braced form @{$d}[vds] reads the operating point.

With bench stand-ins for the clock generator the rejection depended on the supply. At tt it was
57.4 dB at 1.8 V and 44.5 dB at 1.98 V, and at ff and 70 C it was 52.0 dB at 1.8 V and 41.4 dB at
1.98 V, while tt at 70 C gave 56.9 dB. A run
with the 50 Hz tone alone at tt and 1.98 V gave the same residual (out/in = 5.6e-3), so it is a
shift of the notch, not a harmonic of 10 Hz. The likely cause is signal-dependent charge
injection at the input capacitors of both stages, whose top-plate and bottom-plate switches open
on the same phi1 edge. Bottom-plate sampling with an early phi1 for the top-plate switches would
remove it, but needs an early phase from the clock generator. This is not yet tried. With the
clock generator in place of the four PULSE sources the notch bench gives 52.2 dB at ff_hot, and
the whole channel 53.3 dB (twotone).

Summing op-amp output swing
---------------------------

The summing op-amp must hold 550 mV of differential output, the channel's output at the largest
input, with every saturated device of sc_ota at least 50 mV clear of vdsat (row
summer_swing_saturation). The first op-amp read -153.0 mV at tt, -113.8 mV at ss_cold and -208.5
mV at ff_hot (`signoff sim signoff/rosnotch.toml summer_loop --corner tt,ss_cold,ff_hot`,
schematic), with the n cascode of the low output in its linear region. The folding nodes sat at
0.30 V, which leaves no room below an output of 0.375 V, but the output went lower still. At -550
mV and tt the outputs stood at 0.157 V and 0.707 V, so their common mode had fallen by 0.21 V. The
common-mode sense pairs work in weak inversion and are fully steered beyond about 100 mV, so at
full swing the common-mode loop has almost no gain left. The mirror from the cmfb diode to the
folding sinks then decides the common mode on its own. The sinks must carry 2.6 times the current
that the diode gets with both pairs balanced, while the 3/8 sinks copied the 1/8 diode at 3.66
times, which already left the outputs 22 mV below vcm (0.641 V at tt) at rest. At full swing the
common mode moved until one pair came back into its linear range.

Four changes were tried. The first was run on a scratch copy of the summer_loop deck in phi1 only,
and the others with the command above.

=== ========================================================== ========= ========= =========
No. Change                                                     tt (mV)   ss_cold   ff_hot
                                                                         (mV)      (mV)
=== ========================================================== ========= ========= =========
1   sense pairs 0.42/20 instead of 2/1, for a wider range      -91.5     -83.4     -164.7
2   cascode-bias stack 0.5/10 instead of 0.5/20                -78.1     -57.9     -107.2
3   cmfb diode 2.6/8 and sinks 6/8, stack as first drawn       6.7       -3.4      8.4
4   changes 2 and 3 together                                   128.8     84.4      100.5
=== ========================================================== ========= ========= =========

The long sense pairs lowered the loop's common-mode gain, so the mirror error moved the outputs to
0.533 V at rest at tt, 108 mV below vcm, and their larger source-gate voltage took the CMFB tails
out of saturation at ss_cold even at rest. They were dropped. The shorter stack put the folding
nodes near 0.21 V at tt, but the common mode still fell under the swing and left the cascode no
room. The new mirror ratio held the outputs at 0.373 V and 0.923 V at tt, while the folding nodes
at 0.30 V left the cascode only 80 mV of drain-source voltage. With both changes the row is met at
every corner and was kept. The outputs rest 9 to 14 mV above vcm over the corners, and at full
swing their common mode stays within 90 mV of it. At rest the tightest margin fell from 164 mV to
132 mV (ss_cold), and the band-pass op-amp at its 200 mV now keeps 131.8 to 147.7 mV where it kept
73.8 to 163.8 mV (bandpass_loop). The wider sinks have the lower vdsat that the 0.2 V folding
nodes need. The open-loop DC gain fell from 85.4 dB to 82.8 dB at tt, because the sinks now sit at
a lower drain voltage, and its average over the full 1.1 V of output swing rose from 46.1 dB to
82.5 dB (scratch deck, the op-amp in the summer_loop network with its inputs stepped at DC).

On the whole channel at tt the change moved the 50 Hz rejection from 44.09 dB to 43.70 dB
(twotone) and the notch core's from 44.32 dB to 44.13 dB (notch), and left the 10 Hz gain at 40.38
dB and the supply current at 12.1 uA (`signoff sim signoff/rosnotch.toml twotone notch settle
--corner tt`, extracted notch core). The drawn core alone gives 44.94 to 45.96 dB over the corners
(`signoff run signoff/notch_core.toml`), where it gave 46.2 to 46.3 dB.

At the crossings of corners/crossings.toml the summer's swing margin reads 88.5 mV (ss_cold_1v98),
92.1 mV (ff_hot_1v62), 79.9 mV (ss_hot), 142.6 mV (ss_passives_low) and 62.4 mV
(ff_passives_high), and its margin at rest 136.2 to 157.2 mV (`signoff sim corners/crossings.toml
summer_loop bandpass_loop --samples 0`, schematic). The band-pass bench at ss_hot gives no figure,
because its search does not hold the 200 mV level within 1 mV. The first op-amp fails there in the
same way at both signs, so the search, not this change, is the cause.

Clock generator and channel benches
-----------------------------------

The first cut used pfet_01v8_lvt for every PMOS. At ff_hot a minimum-length lvt PMOS (W/L = 0.84/0.35)
leaks 0.27 uA when off, and the whole generator drew 1.4 uA against its 0.5 uA budget. The inverters,
which hold no stack, now use pfet_01v8 at L = 0.35 um (a few pA off at ff_hot). The NOR pull-up stacks stay
on pfet_01v8_lvt, lengthened to L = 1 um, which leaks about 3 nA at ff_hot. The average current is now
8 to 12 nA over the three corners.

The settling bench first took the settled value at the half-supply crossing of phi1. Since
phi1b leads phi1 by a few nanoseconds, the PMOS switches were already on at that instant, the kick of
about 60 mV was nearly complete, and the error read as 99.8 %. The settled value is now taken where the
on-envelope of phi1 and phi1b rises through 10 % of vdd, and the end sample where it falls through 90 %.

The two-tone and band-edge transients first stopped exactly at the end of their window. A run that
stopped at 0.32 s had its last time point a rounding error short of the window's end, and the
quadrature's window check voided it. They now run 0.1 ms past it.

Measurement code
----------------

A failed let or meas in ngspice keeps the value that the vector had before. A tone-gain deck with
a missing input node therefore printed 0 dB instead of failing. The quadrature, tone-gain and
margin includes now clear their results before they compute them, and each has a test case with a
stale value in place. A list entry past the end of an ngspice list expands to nothing without an
error, so the smallest-value and largest-shift includes check the number of values against the
count that the bench expects.

The overload bench first compared two vectors with > in a let line. ngspice took it as output
redirection, wrote a file named after the second vector and left the first value in the flag,
so a reset that closed on a normal signal would have passed. The comparison uses gt and lt,
and a flag that must survive later transients is kept in a shell variable, since a vector
made by let belongs to the plot of its own analysis.

The settling bench first took the error as the distance between the front-end output at the
end of phi1 and its value before the edge. The output holds a slightly different level while
the sampling capacitors are attached, and that level is common to both notch paths. The figure
read 0.036 % at tt, and 0.058 % once the front-end load was raised, while the kick itself had
decayed to a few microvolts, and at ff_hot the end sample fell on the turn-off of the first
switch device and read 98 %. The error is now the kick's exp(-t/tau), with tau its own decay to
1/e, up to the instant the first switch device starts to open. It reads 0.0035 % at tt.

Crossings of the ranges
-----------------------

The shortest bench of each block was run once, outside CI, at the crossings that the sign-off
corners leave out (`make crossings JOBS=3`, configuration corners/crossings.toml, which judges
every channel row there). The notch core is the extracted one, and every other block is its
schematic, with the input reset of the front end in place but before the small-overload
detector. Every row held. The only failure met on the way, the CMFB tail of the front end at
ss with low passives, is described above and now holds at 54.7 mV.

====================================== ============ =========== ======== =============== =================
Figure                                 ss, 0 C,     ff, 70 C,   ss,      ss, 0 C, 1.62 V ff, 70 C, 1.98 V
                                       1.98 V       1.62 V      70 C,    res and cap low res and cap high
                                                                1.62 V
====================================== ============ =========== ======== =============== =================
frontend_loop pm_deg                   90.6         90.7        90.6     90.6            90.7
frontend_loop cm_pm_deg                52.0         48.0        53.2     49.7            53.6
frontend_loop sat_margin_mv            142.5        144.1       165.5    54.7            131.4
frontend_loop hp_hz                    0.347        0.721       0.546    0.678           0.547
settle settle_pct                      0.0044       0.00003     0.012    0.00014         0.0041
bandpass_loop pm_deg                   86.1         85.0        85.9     84.8            86.2
bandpass_loop cm_pm_deg                57.0         53.2        56.4     49.4            60.8
bandpass_loop sat_margin_mv            170.4        163.3       192.7    177.1           162.1
summer_loop pm_deg                     88.2         88.5        88.2     88.4            88.3
summer_loop cm_pm_deg                  67.8         70.5        67.2     67.5            70.8
startup iref_ua                        0.218        0.311       0.240    0.265           0.251
clkgen nonoverlap_ns                   249          273         459      358             225
clkgen clk_idd_ua                      0.011        0.009       0.009    0.007           0.015
notch rejection_db (extracted core)    45.8         43.1        45.5     42.6            44.8
notch gain_db (extracted core)         -0.110       -0.120      -0.110   -0.119          -0.110
====================================== ============ =========== ======== =============== =================

Whole-channel offset run
------------------------

`make channel-offset` (corners/records.toml, tt, extracted notch core, front end with the input
reset but before the output swing detector) gave a 10 Hz gain shift of 0.0021 dB under a 300 mV
electrode offset of either sign, against the specification's 1 dB.

Noise: notch sampling and the input capacitor
---------------------------------------------

The noise estimate first left out the notch's own sampling noise and took the input capacitor
as a fixed 21.9 pF at every corner. Each stage samples the front-end output onto 8 units a side
in phi1 and empties them in phi2, which leaves 2kT/C a side and 4kT/C differential in every
clock period, spread evenly from 0 to fclk/2. The noise bench now adds that in-band share,
divided by the front end's gain, as its own term (benches/lib/ktc_noise.sp). The whole of it is
counted as noise on the front-end output, which overstates the band-pass path. C is read from
the sampling load's MIM instance as the simulator has it at the corner, and Cin from the input
capacitor's instance in the same way, so the pseudo-resistor and input-path terms follow the
MIM corner (Cin is 25.2 pF at ss_cold and 19.0 pF at ff_hot). Figures from `signoff sim
signoff/rosnotch.toml noise --corner C --samples 0` at commit 094e9bd, schematic front end:

========================== ======== ======== ========
Term (uVrms)               tt       ss_cold  ff_hot
========================== ======== ======== ========
.noise, 0.5 to 150 Hz      11.40    11.79    11.16
fold-over at 2 kHz         5.30     4.87     5.83
pseudo-resistors           1.49     1.13     2.08
other input paths          0.35     0.11     4.35
notch sampling (kT/C)      1.14     1.01     1.31
total, irn_uvrms           12.71    12.85    13.54
========================== ======== ======== ========

Both noise rows (25 uVrms, and 15 uVrms as a stretch) hold at the three corners.

Offset bench
------------

The offset bench first set the 300 mV in the DC level of the electrode source, so the operating
point charged the input capacitor to it and the gates never saw a step. A front end with a DC
path from its inputs would have passed as well. The offset now steps in at 50 ms through the
electrode model, at a zero of the 10 Hz tone, and the gain is taken over 0.45 to 0.65 s, after
the front end has come back through its own input reset and common-mode path. The reset closes
on every step at the three corners. The shift is 0.075 dB at tt, 0.042 dB at ss_cold and
0.061 dB at ff_hot (`signoff sim signoff/rosnotch.toml offset --corner C --samples 0`, commit
7617a40 at tt, and at ss_cold and ff_hot the same deck before the compose change below, which
leaves positive gains as they were; schematic front end), against the specification's 1 dB.

A copy of the project whose bench adds 10 MOhm from each electrode to its gate, with the
electrodes at 0.65 V so that the operating point still converges, read 42.44 dB without the
step and -12.61 and -9.17 dB after it, a shift of 55.05 dB, and missed the row at tt. That copy
first gave no figure at all, because ngspice's compose reads a negative value after another as
a difference and merged the two gains into one. The bench now puts each value in parentheses.

Model lump across the halves
----------------------------

The model's lumping counted a capacitor from a node to its own mirror image (swp to swn, for
example) at its value to ground. In the half circuit the middle of such a capacitor is the
virtual ground, and the one capacitor serves both halves, so it is twice its value to ground.
tcl/model_params.tcl now counts it so, with a test of a 3 fF bridge against 3 fF from each half
to vss. The extracted core has such capacitors of 1.6 to 6.1 fF on bp, out, vg, lb and the
summer's vg, none on fl, sw, x, ib, bx or top, and the model's rejection reads as before to
0.01 dB (44.58 dB at ss_cold, 42.35 dB at ff_hot, `signoff sim signoff/rosnotch.toml model
--corner C --samples 0` at commits 094e9bd and 7617a40, whose model code is the same).

60 Hz mode
----------

The two-tone and clock-generator benches take the clock and the mains tone as the parameters
fclk and notch_hz, and the 60 Hz rows set them with their `at` key, so that no deck is copied.
`signoff sim` with `--corner` runs every `at` point of the bench's rows as well as a point given
by `--at`, so a 2.4 kHz two-tone at one corner is best run as `--at fclk=2400` alone, with
notch_hz following the clock. The notch document gives the rows and their figures.

The mode-switch measurement first used windows of 0.1 s for both tones, which the quadrature
refuses for 10 Hz, since a single period does not reject a slow baseline under the Hann
weighting. The 10 Hz reference now comes from the last 0.2 s of the run, and only the 60 Hz gain
is taken in the sliding windows, where one whole period of 10 Hz drops out. At every corner the
first window after the switch already holds 30 dB (38.2 dB at tt, 39.1 dB at ss_cold and
38.2 dB at ff_hot), so the row reads the measurement's floor of 0.1 s.

Op-amp loops on the extracted op-amp
------------------------------------

The op-amp loop benches still run on the schematic op-amp. A scratch configuration that
included the channel's and gave sc_ota its layout (build/layout/sc_ota.gds from `make
layout-cells`) made signoff extract the op-amp and put it into bandpass_loop at tt. Magic
numbers the extracted devices X0 to X34, so the saturation measure, which names the schematic's
devices (m.xota.xm2 and the rest), stopped with missing devices and ngspice voided the run. The
loop figures of that run were 84.2 deg and 53.5 deg common mode (85.2 and 55.5 deg on the
schematic), but the phi2 loop gain read 61.5 dB against 75.5 dB and the phi2 return ratio was not
positive at the lowest frequency. That difference is not explained yet, and summer_loop was not
tried. The row stays in the pending list.
Notch figures at default tolerances
-----------------------------------

The two-tone and notch benches first ran at ngspice's default tolerances. The two-tone bench read
43.70 dB of rejection at tt, where it reads 45.27 dB once converged, and the notch bench 44.13
against about 45.2 dB. Smaller time steps between the clock edges left the figures where they
were. The error comes from the steps through the phase edges, which the truncation-error test
sizes, and it is not monotonic: trtol 2 read 45.96 dB on the two-tone bench. The two-tone bench
now runs at trtol 1 and the notch benches at trtol 2, each within 0.5 dB of its converged figure
as recorded in Simulation settings, Convergence records. The two-tone run takes 2.3 times as
long.


Bench run times
---------------

The settling bench was first made cheaper with a 20 us maximum step and two pulse sources whose
corners, 2 us apart, were meant to hold the step to 2 us through the measured phi1 windows.
ngspice took steps of about 3 us there all the same (125 points in the first 0.4 ms window), and
the error read 0.0092 % at ss_cold against 0.0076 % with 2 us throughout, and 0.043 % against
0.037 % with the 2.4 kHz clock (copies of the ss_cold run decks, by hand). With the 10 Hz tone of
the old deck the same sources gave 269 s in place of 444 s, because the clock edges and not the
maximum step set most of the points. The bench keeps the 2 us step and shortens the run with a
100 Hz tone instead.

The cmrr and cm_window benches at tt with their 30 mismatch samples (``signoff sim
signoff/rosnotch.toml cmrr --corner tt --samples 30 -j 1``, and the same for cm_window, at commit
c4aa489) lost samples 3 and 9 in both. Dynamic gmin stepping, true gmin stepping and source
stepping all failed at the front end's operating point, so ngspice voided those runs, and the rows
cmrr_50hz and frontend_reset_window_mismatch were not measured. The other 28 samples gave figures.
This is not mended yet.
