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

fe_ota is a folded cascode with a pfet_01v8_lvt input pair (100 um / 4 um, four fingers, n-well
on the common source) in weak inversion. The ibias pin is a diode-connected lvt pair of units
that the bias block pulls 0.5 uA from. The tail carries 2 uA and each output branch 1 uA, and
each nfet folding sink 2 uA. Common-mode feedback uses two lvt pairs that compare each output
with vcm and steer current into a diode that is one eighth of a folding sink. The pairs are
long (1 um / 10 um) to keep the common-mode loop well below the pole at the sink gates. The
front end draws 5.55 uA at tt.

pseudo_res is a series pair of standard-threshold pfet_01v8 halves (0.42 um / 20 um). The half
at the amplifier input has its gate a replica voltage below vcm. The half at the output has its
gate a replica voltage below the output itself, so that the gate follows the signal. Each
replica is 50 units in parallel, carries 1.5 pA from an nfet sink on the vpr line and has its
n-well on its own source. Two diode-connected pfet_01v8 clamps from the amplifier input to vcm
limit input common-mode excursions.

bias is a weak-inversion beta multiplier (K = 4, res_high_po 0.35 um x 222 um) with 0.25 uA in
each branch and a start-up of three lvt diodes, which draws about 12 nA once the reference
runs. The outputs ib_fe, ib_bp and ib_sum are nfet mirrors of twice the reference. vcm is a
copy of the reference through a res_high_po resistor and an nfet diode, so that a PTAT drop
offsets the CTAT diode, with 2 pF of MIM decoupling. vpr is the gate line of an nfet diode that
carries 83 pA, taken from the reference in an nfet step to about 4 nA and a 1/50 pfet mirror.
Every pseudo-resistor sink is 1/56 of that diode. The bias block draws 0.71 uA at tt.

Ports
-----

=========== ====================================================== ==========================
Cell        Ports                                                  Note
=========== ====================================================== ==========================
fe_ota      vdd vss inp inn outp outn ibias vcm                    ibias sits near vdd - 0.6 V
pseudo_res  a b vpr vcm vss                                        a at the amplifier input
bias        vdd vss ib_fe ib_bp ib_sum vcm vpr                     ib_* sink 0.5 uA at tt
frontend    vdd vss inp inn outp outn ibias vcm vpr                hand-written SPICE
=========== ====================================================== ==========================

pseudo_res has two ports beyond a, b and vpr. The replica of the input-side half hangs from
vcm, because the amplifier input can carry no DC current. vss returns the replica sinks, whose
gate line is vpr.

Results
-------

Every figure below comes from the schematics (xschem leaves, netlisted by make) with the
front-end level in spice/frontend.spice, from the signoff run of ``make check`` and, for the
figures that it does not judge, from ``signoff sim signoff/rosnotch.toml BENCH --corner CORNER``
on the same commit. Each bench loads the outputs with the notch core's sampling inputs
(benches/lib/sampling_load.sp: 16 units through a transmission gate, and 30 fF of wire), held
in phi1. frontend_loop takes its margins in both switch states and prints the worse.

================================= ========= ========= ========= =====================
Figure                            tt        ss_cold   ff_hot    Row
================================= ========= ========= ========= =====================
noise.irn_uvrms (estimate)        12.96     13.18     12.97     at most 25
noise, .noise alone               11.76     12.22     11.44
noise, fold-over estimate         5.23      4.77      5.79
noise, pseudo-resistor estimate   1.51      1.24      1.94
offset.shift_db                   0         0         0         at most 1
frontend_loop.pm_deg              90.7      90.8      90.7      at least 60
frontend_loop.cm_pm_deg           53.2      56.4      51.1      at least 45
frontend_loop.hp_hz               0.496     0.368     0.722     0.05 to 2 (project)
frontend_loop.lp_hz               6270      4591      8553
settle.settle_pct                 0.0035    0.089     0.0002    at most 0.05, tt (project)
frontend_loop.gain_10hz_db        40.41     40.41     40.45
frontend_loop.sat_margin_mv       126       102       135       at least 50 (project)
startup.iref_ua                   0.252     0.198     0.332     at least 0.1
lf_gain.lf_loss_db                -0.23     -0.15     -0.30     -0.5 to 0.5 (project)
cm_step.cm_recovery_s             158       390       9.9       at most 200 (project)
================================= ========= ========= ========= =====================

cmrr.cmrr_db over 30 mismatch samples at tt lies between 74.06 and 96.76 dB,
against the specification's 70 dB. The stretch noise row of 15 uVrms is met at every corner run.

The high-pass corner at tt read 0.4963 Hz with gmin 1e-15, as configured, and 0.5012 Hz with
gmin 1e-16 (the frontend_loop deck of the tt run with the earlier 12-unit load, rerun by hand
with the option changed), a move of 1.0 %. The differential and common-mode phase margins and the 10 Hz gain move by less than
0.001 deg and 0.001 dB.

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

Input common-mode recovery
--------------------------

The common-mode feedback holds the outputs, so the amplifier inputs return to vcm only through
the pseudo-resistors, with a time constant of R(Cin + Cf + Cp). A large electrode step moves
both inputs together, and the pseudo-resistor then passes no more than its saturation current
of about 33 fA. The bench cm_step starts the front end from a supply ramp with every node at
zero, and steps both electrodes from vdd to 0 and from 0 to vdd through the electrode model. It
prints the time after which the mean of the two inputs stays within 10 mV of its settled level.
Without clamps the inputs fell 1.67 V below vcm and had not recovered after 1000 s at tt. With
the two pfet_01v8 clamps in each pseudo_res the excursion stays within about 0.5 V, the pair
keeps its bias, and the inputs settle within 158 s at tt and 9.9 s at ff_hot. At ss_cold they
take 390 s, which misses the project row of 200 s. The settled level lies 6 mV above vcm at tt
and 13 mV at ss_cold, from the residual output common-mode error and the replica currents.

The clamps connect the input to vcm, not across Cf. Because the input is a virtual ground, a
conductance to vcm leaves the high-pass corner in place. Their junctions conduct 4.1e-14 S at
tt and 3.3e-12 S at ff_hot, about four times the pseudo-resistor conductance at ff_hot. That
raises the amplifier's DC offset at the output by the same factor plus one at ff_hot, and adds
shot noise that .noise does not model. A faster and quieter recovery needs an automatic reset
of the inputs to vcm, started by a common-mode detector and held for a fixed time, which this
first cut does not have.

Open items
----------

- cm_step misses its project row at ss_cold (390 s against 200 s). An automatic input reset is
  the planned fix.
- The settling error at ss_cold is 0.089 %, above the 0.05 % that the project row holds at tt.
  A common-mode loop compensated inside fe_ota, rather than by the output load, would let the
  load shrink again.
- The clamp junctions at ff_hot conduct four times the pseudo-resistor; their effect on the
  output offset and on noise is estimated above, not simulated.
- The offset bench applies the electrode offset as a DC level, which the input capacitors take
  in the operating point, so shift_db reads exactly zero. A step of the offset during the run
  is not benched.
- The n-well of each pseudo-resistor half and clamp sits on a signal node. Well-to-substrate
  junctions are not in the schematic netlists.
