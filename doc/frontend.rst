Front end, pseudo-resistor and bias
===================================

Design
------

The front end is a capacitively coupled fully differential amplifier. Each input capacitor is
215 units and each feedback capacitor 2 units of one 7 um x 7 um cap_mim_m3_1 (0.102 pF), so
the gain is set by the ratio 107.5 (40.63 dB). Loop-gain and high-pass losses bring the 10 Hz
gain to 40.41 dB at tt. A load of 30 units on each output holds the common-mode loop in phi2,
when the notch core's input capacitors leave the outputs, and sets the closed-loop bandwidth to
6.3 kHz at tt with them attached. Estimated wire loads
are in the front-end netlist, among them 0.3 fF of coupling across each feedback capacitor.

fe_ota is a folded cascode with a pfet_01v8_lvt input pair (100 um / 4 um, four fingers, n-well on
the common source) in weak inversion. The ibias pin is a diode of four lvt current units (32 um / 4
um) that the bias block pulls 1.5 uA from. The tail (eight units) carries 3 uA, each output branch
(four units) 1.5 uA, and each nfet folding sink 3 uA. Each sink is eight units of 4 um / 8 um. Five
of them hang from the common-mode line nb and three from nfix, a diode of one sink unit fed by one
lvt current unit, so that the common-mode loop drives ten sink gates rather than sixteen. The
cascodes are 16 um / 2 um, and the nfet cascode's gate diode (1.3 um / 15 um) puts the folding nodes
low enough for the low output at ff_hot. Common-mode feedback uses two lvt pairs (3 um / 10 um) that
compare each output with vcm and steer current into nb, whose diode is one sink unit. The front end
draws about 5.9 uA at tt (5.55 uA before nfix was added, which takes one current unit of 0.375 uA).

pseudo_res is a series pair of standard-threshold pfet_01v8 halves (0.42 um / 20 um). The half
at the amplifier input has its gate a replica voltage below copy, a low-impedance copy of the
amplifier input. The half at the output has its gate a replica voltage below the output itself,
so that each gate follows the node that its half spans. Each replica is 50 units in parallel,
carries 1.5 pA from an nfet sink on the vpr line and has its n-well on its own source. copy is
made by an lvt follower (0.42 um / 4 um) on the input and a matched lvt diode below it, which
carry about 0.4 nA each from ten units of 4 um / 1 um on vpr, so that the follower's level
shift cancels. The n-wells of the replica and the upper clamp sit on copy. The input-side half
keeps its n-well on the input (see Leakage). Two clamps from the amplifier input to vcm, each
two diode-connected pfet_01v8 in series, limit input common-mode excursions. They stay off under
300 mV of mains common mode at ff_hot, where a single diode conducted on every peak.

A lead bias of 50 MOhm runs from each pad (inp, inn) to vcm, as twenty series res_high_po
units of 0.35 um x 2.5 mm. It defines the potential of the body, which floats on a
battery-powered patch, so that a drift of the electrodes' half-cell potentials moves the body
and not the pads (see Drift). Nothing else on the inputs restores their common mode.

cm_detect and input_reset bring the amplifier inputs back after a large common-mode or
differential excursion, by shorting each feedback capacitor while the inputs are outside the
detector's window (see Input common-mode path). swing_detect closes the same switches while the
outputs stand near opposite rails, which catches the small electrode steps that saturate the
amplifier inside that window. The detectors draw 0.17 nA and 31 pA at tt and load the inputs
and outputs with MOS gates only.

bias is a weak-inversion beta multiplier (K = 4, res_high_po 0.35 um x 222 um) with 0.25 uA in
each branch and a start-up of three lvt diodes, which draws about 12 nA once the reference
runs. The outputs ib_fe, ib_bp and ib_sum are nfet mirrors of twice the reference. vcm is a
copy of the reference through a res_high_po resistor and an nfet diode, so that a PTAT drop
offsets the CTAT diode, with 2 pF of MIM decoupling. vpr is the gate line of an nfet diode that
carries 83 pA, taken from the reference in an nfet step to about 4 nA and a 1/50 pfet mirror.
Every pseudo-resistor sink is 1/56 of that diode. The bias block draws 0.71 uA at tt.

Ports
-----

============ ====================================================== ==========================
Cell         Ports                                                  Note
============ ====================================================== ==========================
fe_ota       vdd vss inp inn outp outn ibias vcm                    ibias sits near vdd - 0.6 V
pseudo_res   a b vpr vcm vss vdd copy                               a at the amplifier input
cm_detect    vdd vss a b vcm vpr rst rstb                           a, b at the amplifier inputs
input_reset  a b oa ob rst rstb vcm vss ca cb                       oa, ob at the opposite outputs
swing_detect vdd vss a b vpr cm_rstb rst rstb                       a, b at the amplifier outputs
bias         vdd vss ib_fe ib_bp ib_sum vcm vpr                     ib_* sink 0.5 uA at tt
lead_bias    a b vss                                                hand-written SPICE, a at a pad
frontend     vdd vss inp inn outp outn ibias vcm vpr                hand-written SPICE
============ ====================================================== ==========================

pseudo_res has four ports beyond a, b and vpr. The follower that makes copy runs from vdd,
because the amplifier input can carry no DC current, vcm is the far end of the clamps, and vss
returns the replica sinks, whose gate line is vpr. copy is an output, on which input_reset puts
the n-well of each reset pfet (ca and cb).

Results
-------

Every figure below comes from the clean-clone .ci/run of commit ad043e6 under ``taskset -c
0,1`` (``signoff run signoff/rosnotch.toml``), on the schematics (xschem leaves, netlisted by
make) with the front-end level in spice/frontend.spice. twotone and input_range run the whole
channel with the extracted notch core, and startup runs the bias block alone. Each front-end
bench loads the outputs with the notch core's sampling inputs (benches/lib/sampling_load.sp: 16
units through a transmission gate, and 30 fF of wire), held in phi1. frontend_loop takes its
margins in both switch states and prints the worse. A range is taken over the fixed-seed
mismatch samples of that run: 30 at tt for cmrr and cm_window, 10 at tt and 5 at each extreme
for cm_mains and cm_drift.

======================================= ============ ============ ============ =================
Figure                                  tt           ss_cold      ff_hot       Row
======================================= ============ ============ ============ =================
frontend_loop.pm_deg                    91.5         91.7         91.4         at least 60
frontend_loop.cm_pm_deg                 50.7         53.0         48.6         at least 45
frontend_loop.hp_hz                     0.441        0.322        0.716        0.05 to 2
frontend_loop.lp_hz                     9051         6631         12154
frontend_loop.gain_10hz_db              40.28        40.27        40.36
frontend_loop.sat_margin_mv             70.7         67.9         76.1         at least 50
noise.irn_uvrms (estimate)              10.51        10.44        11.08        at most 25
noise, .noise alone                     9.12         9.34         9.06
noise, fold-over estimate               4.88         4.42         5.44
noise, pseudo-resistor estimate         1.43         1.09         2.08
noise, input-path estimate              0.21         0.11         2.21
noise, sampling kT/C estimate           1.16         1.03         1.33
offset.shift_db                         0.075        0.058        0.054        at most 1
settle.settle_pct, 2 kHz                6.4e-05      0.0069       5.6e-07      at most 0.05
settle.settle_pct, 2.4 kHz              0.00077      0.0345       1.8e-05      at most 0.05
startup.iref_ua                         0.252        0.199        0.332        at least 0.1
lf_gain.lf_loss_db                      -0.18        -0.09        -0.34        -0.5 to 0.5
cmrr.cmrr_db                            72.5-110.3                             at least 70
cm_step.cm_recovery_s                   0.039        0.056        0.027        at most 10
overload.overload_recovery_s            0            0            0            at most 10
cm_mains.cmrr_db                        139.3        136.1        137.6        at least 70
cm_mains.cmrr_db, samples               75.7-100.3   71.1-98.2    78.4-100.2   at least 70
cm_mains.cm_shift_db                    0.012        0.008        0.014        at most 0.2
cm_mains.cm_shift_db, samples           0.0095-0.014 0.008-0.009  0.006-0.023  at most 0.2
cm_mains.mains_resets, all runs         0            0            0            0
cm_drift.reset_firings_slow, all runs   0            0            0            0
cm_drift.reset_firings_fast, all runs   0            0            0            0
cm_drift.drift_shift_db                 0.0034       0.0029       0.0016       at most 0.2
cm_drift.drift_shift_db, samples        0.0004-0.007 0.0007-0.005 0.0009-0.002 at most 0.2
cm_window.window_margin_mv              56.9         49.2         66.1         at least 20
cm_window.window_margin_mv, samples     48.0-63.5                              at least 15
cm_window.standing_window_fraction      0.142        0.253        0.150        at most 1
twotone.gain_db                         40.22        40.21        40.22        39 to 41
twotone.rejection_db                    45.19        45.85        43.97        at least 30
twotone.idd_ua                          14.19        10.99        19.05        at most 20 (tt)
input_range.frontend_sat_mv             68.4         65.8         73.2         at least 50
input_range.range_shift_db              0.0065       0.0055       0.010        -0.5 to 0.5
======================================= ============ ============ ============ =================

The cm_window mismatch run at the extremes, 30 samples each (``signoff sim
signoff/rosnotch.toml cm_window --corner ss_cold,ff_hot --samples 30`` on the same commit), read
40.6 to 58.6 mV at ss_cold and 53.4 to 75.1 mV at ff_hot. The stretch noise row of 15 uVrms is
met at every corner.

The high-pass corner at tt read 0.4409 Hz with gmin 1e-15, as configured, and 0.4453 Hz with
gmin 1e-16 (the frontend_loop deck of the tt run, rerun by hand with the option changed), a move
of 1.0 %. The phase margins and the 10 Hz gain moved by less than 0.001 deg and 0.001 dB.

Long mains runs
~~~~~~~~~~~~~~~

Under 300 mV of mains the inputs' mean level is pulled away from their standing level, because
the pseudo-resistors conduct unequally on the two half periods. The 300 mV case of the cm_mains
decks that ``signoff sim signoff/rosnotch.toml cm_mains --corner tt,ss_cold,ff_hot`` writes was
run by hand for 20 s instead of 1 s, nominal and over the same 10 fixed-seed mismatch samples at
each corner (schematic), with the 10 Hz gain and the 50 Hz rejection taken by quadrature over
19.6 to 20 s:

=============================== ============== ============== ==============
Figure, 20 s run                tt             ss_cold        ff_hot
=============================== ============== ============== ==============
mean of the inputs, 19 to 20 s  -3.2 to 11 mV  4.6 to 22 mV   -111 to -100 mV
50 Hz rejection, 10 samples     75.7-105.5 dB  70.9-105.9 dB  79.0-97.4 dB
50 Hz rejection, 0.6 to 1.0 s   75.7-106.1 dB  71.1-106.9 dB  78.5-115.5 dB
10 Hz gain, 10 samples          40.33-40.37 dB 40.30-40.36 dB 40.34-40.38 dB
reset firings in 20 s           0              0              0
=============================== ============== ============== ==============

At tt and ss_cold the mean moved by at most 3.1 mV between the 10th and the 20th second. At ff_hot
it still moved at about 1.2 mV/s at 20 s, towards about -0.12 V by extrapolation of the nominal run,
past the window edge of -74 mV. The reset never closed (in a nominal run that recorded it, the
detector's node lo stayed at 1.55 V or above). The worst sample at each corner lost at most 0.2 dB
against its rejection at 1 s, and a sample far above the limit lost up to 18 dB (ff_hot, 115.5 to
97.4 dB). The benches run 1 s, where the mean has moved about 15 mV at ff_hot, and the 20 s run is
not a bench.

Mains pickup and the high-pass corner
-------------------------------------

With the gate of a pseudo-resistor held at a fixed voltage, a large output swing at 50 Hz makes
the device conduct exponentially whenever the output is its source. Averaged over a period, the
conductance rises and the high-pass corner moves up, which small-signal AC cannot show. The
shortest bench that shows it is lf_gain: a 0.5 mV tone at 2 Hz, alone and then with a 2 mV tone
at 50 Hz, for 1.5 s each, with the 2 Hz gain taken by quadrature over 0.5 to 1.5 s. With both
halves of the stack held at the fixed replica gate (a copy of the netlist in a scratch folder),
the 2 Hz gain fell by 6.1 dB with the 50 Hz tone present at tt. With the output-side gate
following the output, as built, the 2 Hz gain rises by 0.23 dB instead, because the stack
saturates at its replica current and conducts slightly less on large swings. The project row
holds the change within 0.5 dB either way.

Mains common mode
-----------------

Mains pickup on the body reaches both electrodes alike, and the inputs follow it at 99 %. A
patch couples to the skin through its own board and pads some twenty times more than to earth,
so of the 1 to 2 V that a body indoors carries against earth the electrodes see about 50 to
100 mV against the chip. cm_mains applies 300 mV peak, which covers a poorly coupled patch.

Each pseudo-resistor spans an input, which follows that common mode, and an output, which the
common-mode feedback holds at vcm. With the input-side replica hung from vcm, the input-side half
turned on over part of each mains period, and the 10 Hz gain fell by 2.0 dB at 300 mV at tt
and ss_cold. Two cures were open: a bias that follows the gate it spans, or a loop that holds
the inputs' common mode at 50 Hz. A loop would need a common-mode path strong enough to hold
21.9 pF at 50 Hz (about 7 nS), whose 4kTG noise on the inputs would be several hundred times
the pseudo-resistor's, or a common-mode drive of the input capacitors' far plates, which are
the electrodes. The bias is therefore bootstrapped: the replica hangs from copy, so the
source-gate voltage of the input-side half does not depend on the common mode, and the half
conducts as it does at rest. The follower's own level shift is cancelled by the matched diode
rather than trimmed, so it tracks over the corners. The follower and the diode carry about
0.4 nA so that copy slews 300 mV at 50 Hz (94 V/s) on the n-wells that sit on it, which are
estimated at 0.1 to 0.2 pF and are not in the netlist, and so that the lvt follower keeps
about 0.1 V of drive above its own leakage at ff_hot. The two followers add 2.2 nA at tt.

Input common-mode path
----------------------

The input capacitors pass the electrode common mode to the amplifier inputs at about 99 %. The
common-mode feedback holds the outputs, so the inputs return only through the pseudo-resistors,
which carry no more than their saturation current of about 33 fA once a step has moved them far.
Two clamps in each pseudo_res, each two diode-connected pfet_01v8, bound the excursion, and
cm_detect with input_reset bring the inputs back. While the inputs are outside the detector's
window, rst is high, and input_reset shorts each feedback capacitor through a series switch, so
that each input goes to the level of the output it feeds back from. Those levels are the
standing level of the inputs, because the pseudo-resistors tie each input to the same output at
DC, so the inputs land where they would settle, whatever the offset of the common-mode feedback.
With the switches closed the amplifier is a unity-gain follower and its outputs stay in range.
The detector releases the switches 23 to 71 ms after an electrode step between the supply ends
(cm_step at the three corners).

One half of the path, with the other input (gn) wired the same way to outp::

                 Cin (215 units)         Cf (2 units)
    inp ----------||--------+---------------||------------+------ outn
                            |  gp                         |
                            +--------- pseudo_res --------+
                            |                             |
                            +-- MPA ---- ma ---- MNA -----+
                            |   rstb     |       rst
                            |           MNC rstb
                            |            |
                            |           vcm
                            |
                            +-- gates of MN1 (high side) and MP6 (low side) of cm_detect

Each switch is a pfet_01v8_lvt at the amplifier input in series with an nfet_01v8 at the output,
both 0.42 um / 0.5 um. The pfet's n-well is on copy, the pseudo-resistor's buffered image of the
same input, so its junction on the input sits within a few millivolts of zero bias even while a
mains common mode swings the input (with the well on vcm that junction was forward-biased on every
positive peak at ff_hot). The nfet keeps the outputs off that n-well, and a third nfet holds the
node between the two at vcm while the switch is open. Both inputs carry the same devices, so the
charge that the switches leave as they open is common mode. A probe deck of the 300 mV overload with
no tone, run by hand at tt with a 1 us step limit, gave 8 uV between the inputs 1 us after the
release and 1.7 mV between the outputs 1 ms later, while the pseudo-resistors settle.

cm_detect has a high side and a low side. On the high side an nfet pair, whose tail is 20 sinks of
the vpr line (30 pA at tt, 21 pA at ss_cold, 45 pA at ff_hot), sets two devices with their gates on
the inputs against two devices on vcm. Node hi falls once the input side carries six times the vcm
side. The low side is the same with a pfet pair and node lo. A NAND of hi and lo followed by three
inverters gives rst and rstb. In weak inversion both inputs together trip the detector at n Ut ln 6
from vcm. Because the currents of the two input devices add exponentially, one input alone trips it
at n Ut ln 11, so a differential overload (a 300 mV step on one electrode) also resets the front
end. Every device in cm_detect is standard-threshold, since an lvt unit leaks more than the whole
tail at ff_hot. The detector draws 0.17 nA at tt (114 pA at ss_cold and 270 pA at ff_hot, from its
operating point on the bias block, run by hand).

hi and lo each carry 1 pF, which sets the response. A step of the inputs far outside the window
discharges the node with the whole tail current, about 30 V/s at tt. A 50 Hz common mode of either
sign moves the node only while it is outside the window, and the six-fold current pulls the node
back in the other half period, so a common mode that sits near vcm on average does not trip it.
cm_mains holds this up to 300 mV peak of 50 Hz, with no firing at any corner and in any of its
mismatch samples. A larger amplitude was not run.

Drift
~~~~~

Electrode drift moves the half-cell potentials of both electrodes slowly, up to about 0.5 V/s
while a patch settles or the subject moves. On a battery-powered patch the body floats, and the
input capacitors block the only path from the chip to it, so without a lead bias the pads would
follow such a drift, the inputs would follow the pads at 99 %, and the pseudo-resistors (at
most about 1.5 mV/s) could not hold them inside the detector's window. The lead bias defines
the body's potential instead. A drift of the half-cells then moves the body, and the pads move
only by the drift current into the body's capacitance times 25 MOhm (the two elements in
parallel): 12.5 mV at 0.5 V/s on 1 nF, the most that a body shows, and 2.5 mV on 200 pF. The
pads settle to that level with 25 ms on 1 nF.

Any current path on the inputs that moves their common mode also puts the mismatch of its
devices onto the feedback capacitors as a differential current. At the 11 pA that 0.5 V/s needs
on 21.9 pF, devices of pA level mismatch by tens of percent, so the front end holds the common
mode at the pads and has no such path.

The lead bias costs a little elsewhere. It loads each electrode by Z/R, about 1e-3 of the gain
(0.007 dB). With electrodes of unequal impedance it turns a common mode into a differential
signal by the impedance difference over R: 51 kOhm in parallel with 47 nF is 40.7 kOhm at 50 Hz,
so one such electrode against a perfect one would give about 240 uV of 50 Hz from 300 mV of
common mode (estimate, not run), which the notch then reduces. With equal electrodes, as in the
benches, its own mismatch is negligible, since each element is 28,000 um2 of poly. Its 4kT/R
current flows into the electrode impedance, well under 1 nV/rtHz, and .noise counts it. When
drawn, the two elements take about 0.15 mm2 of res_high_po together.

cm_drift models the electrodes with a floating body: 1 nF and 100 GOhm from the body to ground,
and from the body to each pad a half-cell source in series with 51 kOhm in parallel with 47 nF.
Both half-cells ramp together at 0.05, 0.5 and -0.5 V/s for 0.6 s under a 1 mV 10 Hz tone. The
bench compares the 10 Hz gain over 0.4 to 0.6 s with the gain with no ramp and counts the rising
edges of the reset line rst over each run (benches/lib/pulse_count.sp). The pads settle within
24 of their time constants, so the slow ramp shows its steady state too. The body capacitance
of 200 pF was not run, since the pads move less there.

Output swing
~~~~~~~~~~~~

An electrode step of 10 to 80 mV on one electrode drives the outputs to the rails, since 10 mV
at the inputs is already 1 V between the outputs, but once the outputs stop the inputs stay
inside the single-input window of cm_detect. Without a further path the inputs came back only
through the pseudo-resistors, and the 10 Hz gain took 2.5 s after 20 mV and 9 s after 50 mV at
tt. swing_detect watches the outputs and asserts the reset while they stand far apart.

Two series stacks sense the outputs, one for each sign. Each is an nfet with its gate on one
output and a diode-connected nfet returning to the other output, both 0.42 um / 15 um, so the
stack conducts as the exponential of about half the output difference. A pfet mirror copies the
stack current onto node sw, which carries 1 pF and is held at vss by 20 sinks on the vpr line
(31 pA at tt, 21 pA at ss_cold and 46 pA at ff_hot). Two inverters square sw, and a NAND of the
first inverter's output (ok) with the rstb of cm_detect, followed by an inverter, gives the rst
and rstb of input_reset. The stacks must drive sw from the mirror's output, because a stack
pulling sw down itself could not take it below the level of its own source at ss_cold, where
the outputs of a saturated front end stand only 1.1 V apart.

The stack current equals the sinks at about 0.8 V between the outputs at tt, 1.0 V at ss_cold
and 0.7 V at ff_hot (DC runs of the stacks on the bias block, by hand). After a 20 mV step the
outputs stand 1.1 V apart at ss_cold and 1.4 V at tt, where the stacks carry several times the
sinks, and 50 mV or more drives them further. A normal signal reaches 0.5 V, where a stack
carries 0.04 pA at ss_cold and 4 pA at ff_hot. With 5 mV peak at the inputs and 100 mV of 50 Hz
common mode, sw rose by at most 4 mV at ff_hot (the overload deck's first run, by hand).

A 0.5 pF capacitor from the second inverter's output (over) to sw gives the node hysteresis in time.
As soon as the reset closes, the outputs collapse to vcm and the stacks stop, which would leave sw
at the inverter threshold. The rising over kicks sw about a third of vdd past that threshold
instead, and the sinks must discharge it before the reset opens. The reset opened 28 to 33 ms after
the step at tt, 17 to 20 ms at ff_hot and 22 to 45 ms at ss_cold (overload, every step from 20 to
300 mV of either sign). The falling over then kicks sw the other way, so the release is one clean
edge. The inputs settle within microseconds once the switches close.

swing_detect adds MOS gates on the outputs and nothing on the inputs. The stacks return their
current to the outputs, which are driven, and at rest they carry a few femtoamperes, so the
detector adds no noise at the inputs.

Window
~~~~~~

The window must hold the standing level of the inputs, which the offset of the common-mode feedback
sets. That level is +4.4 mV at tt, +7.1 mV at ss_cold and +5.4 mV at ff_hot against vcm. Over 30
mismatch samples a corner it spreads by 3.9 mV rms at tt and ss_cold and 8.0 mV rms at ff_hot
(cm_window's mismatch runs of the Results section). A sample outside the window would hold the reset
closed and short the feedback capacitors for good, so the window is n Ut ln 6 rather than a few
millivolts. cm_window ramps copies of the detector on the same bias lines up and down and prints the
edges, with the front end's own standing level and the distance to the nearer edge.

======================== ========= ========= =========
cm_window figure (mV)    tt        ss_cold   ff_hot
======================== ========= ========= =========
window_high_mv           61.2      56.3      71.4
window_low_mv            -64.6     -60.4     -73.6
single_high_mv           82.5      75.8      95.8
single_low_mv            -87.7     -82.5     -98.9
standing_mv              4.4       7.1       5.4
window_margin_mv         56.9      49.2      66.1
======================== ========= ========= =========

The mismatch row draws 30 samples at tt in CI, with the front end and the detector copies drawn
apart, and the same run at the extremes was made by hand (Results). The distance is 48.0 to 63.5 mV
at tt, 40.6 to 58.6 mV at ss_cold and 53.4 to 75.1 mV at ff_hot. At ss_cold the standing level spans
-1.6 to +16.6 mV and the high edge 50.9 to 62.3 mV.

Leakage
~~~~~~~

A junction on an input is a current source into a node that only the pseudo-resistors hold,
and the kit's junctions leak about 230 times more at 70 C than at 30 C. The upper clamp and the
replica of the input-side half have their n-wells on copy, which stays within a few millivolts
of the input, so their p+ junctions on the input sit near zero bias. The input-side half keeps
its n-well on the input. At ff_hot each unit of its replica leaks more from its drain junction
than the 45 fA that its channel should carry, so the replica's gate line settles only about
50 mV below copy and the half's channel is nearly off. The path from the middle node to the
input is then the half's own drain-to-well junction, at zero bias. With that well on copy the
path ends on the follower instead of the input, and the high-pass corner at ff_hot fell to
about 2 mHz (an AC run of the frontend_loop deck at ff_hot, by hand). The one well left on each
input is that of a 0.42 um / 20 um device. Its well-to-substrate junction is not in the
schematic netlists. Only the pseudo-resistors hold the inputs against it, and about 90 fA a
gate at ff_hot (by hand) would move the standing level by about 31 mV against a half window of
about 37 mV, so this leakage stays an open item.

The junctions that remain on an input are the source and well of that half and the drains of
the two clamps and of the reset pfet. The xschem netlists carry each MOSFET junction with its
area and perimeter (the symbols compute them from W and nf). cm_window prints the standing level
against half the detector's window on its own side (standing_window_fraction), with these
junctions in the netlist.

Recovery
~~~~~~~~

cm_step starts the front end from a supply ramp with every node at zero and steps both electrodes
from vdd to 0 and from 0 to vdd through the electrode model. It prints the time after which the mean
of the two inputs stays within 10 mV of the standing level of the operating point. overload first
runs a normal signal for 0.6 s, 5 mV peak at 10 Hz (0.5 V peak between the outputs) under 100 mV
peak of 50 Hz on both electrodes, and voids its figure if the reset line falls below vdd/2. It then
steps one electrode by +300, -300, +50, -50, +20 and -20 mV under a 1 mV tone at 10 Hz and takes the
tone gain over Hann-weighted windows of two periods. Its figure is the end of the last window whose
gain is more than 1 dB from the gain before the step, so 0 s means that no window was out. The step
runs take 1 ms steps, and the deck takes 49 s of one core at tt and 56 s at ss_cold in the CI run of
the Results table. cm_mains holds the body at vdd/2 with 100 or 300 mV peak of 50 Hz on it, a stiff
source and so the harsher case, and takes over 0.6 to 1.0 s the shift of the 10 Hz gain, the 50 Hz
rejection (the 10 Hz gain over the gain from the body's common mode to the differential output,
benches/lib/cm_rejection.sp) and the firings of the reset in each 1 s run.

================================= ========= ========= ========= ============
Figure                            tt        ss_cold   ff_hot    Row
================================= ========= ========= ========= ============
cm_step.cm_recovery_s             0.039     0.056     0.027     at most 10
cm_step, inputs after a fall, V   -1.499    -1.485    -1.341
cm_step, inputs after a rise, V   +1.044    +0.997    +0.824
cm_step, reset released, ms       34-52     48-71     23-38
overload.overload_recovery_s      0         0         0         at most 10
overload, normal signal, rstb V   1.80      1.62      1.98
================================= ========= ========= ========= ============

These figures come from ``signoff sim signoff/rosnotch.toml cm_step overload --corner
tt,ss_cold,ff_hot`` on the circuit of the Results table (schematic), and the CI run there read
the same recovery times. The two-diode clamps let the inputs swing far after a step between the
supply ends (extremes relative to the standing level, above). After a fall the input stands
about 0.85 V below ground, where in silicon the n-well of the input-side pseudo-resistor half,
which sits on the input, would clamp it at a junction drop against the substrate. That junction
is not in the netlist (see Leakage).

With the replica hung from vcm, the 10 Hz gain under a common mode fell steeply above 100 mV
(0.7 dB at 200 mV and 2.0 dB at 300 mV at tt and ss_cold), which the bootstrapped replica
removes (see Mains common mode). The reset plays no part there, since a path to vcm can't hold
the inputs at 50 Hz.

Noise
~~~~~

BSIM4 gives the clamps and the open switches almost no noise at zero vds, and the high-pass
corner does not see a path from the inputs to a fixed level. The noise bench therefore injects a
common-mode current into both inputs in an AC run at 1 mHz, takes the real part of their
admittance, subtracts the pseudo-resistor's conductance (from the high-pass corner) and adds the
rest as 4kTG on each input (benches/lib/gate_noise.sp).

=================================== ========= ========= =========
noise figure                        tt        ss_cold   ff_hot
=================================== ========= ========= =========
cm_g_ps, each input                 0.603     0.499     1.750
pr_g_ps, each input                 0.590     0.494     0.822
gate_estimate_uvrms                 0.21      0.11      2.21
=================================== ========= ========= =========

These figures come from the noise runs of the Results table.

Limits of the reset
~~~~~~~~~~~~~~~~~~~

A step on one electrode that moves the outputs less than about 0.8 V apart (below about 8 mV)
trips neither detector, and it needs no reset since the amplifier stays linear. A slow
drift of the half-cells moves the body, which the lead bias holds, and stays away from the
window.

Open items
----------

- Each input conducts 1.75 pS to fixed levels at ff_hot, of which the pseudo-resistor carries
  0.82 pS. The other paths' noise is counted as the input-path term of the noise estimate
  (2.21 uVrms at ff_hot), and their effect on the output offset is not benched.
- The reset keeps its first form: it has no hysteresis beyond the detector's 1 pF nodes and no
  fixed minimum width, and the lead bias does not switch to a low value while the reset is
  closed.
- The n-well of MA stays on the input, and its well-to-substrate junction is not in the netlist.
- The drift rows run over 10 mismatch samples at tt and 5 at each extreme, and at 1 nF of body
  capacitance only.
