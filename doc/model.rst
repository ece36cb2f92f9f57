Behavioural model
=================

Design
------

The behavioural model is a real-number SystemVerilog description of the channel, built and run
in Verilator. Its parameters are not design values. At every corner the model bench simulates
the blocks on transistors, reads the capacitors of the notch core from the netlist that the
channel benches simulate (the extracted core), and writes one parameter file from which the
model is run.

============================ ================================ ========================================
Part                         Model                            Parameter source
============================ ================================ ========================================
front end (model/frontend)   gain, one high-pass pole, one    AC run of the front end with bias,
                             upper pole, bilinear transform   electrodes and the notch inputs attached
                             at 1/500 of a clock period       (benches/model/frontend_ac.sp)
notch core (model/notch)     charge conservation on the half  capacitors of the notch_core netlist,
                             circuit, solved at the end of    MIM units valued by a one-instance AC
                             each clock phase                 run at the corner
op-amps                      output = -gain x input           open-loop AC run of sc_ota at 0.1 Hz,
                                                              biased by the bias block
                                                              (benches/model/opamp_gain.sp)
============================ ================================ ========================================

The clock is ideal in the model. Phase 1 ends at the middle of each clock period and phase 2 at
its end. The front-end output is taken by the notch at the end of phase 1 and again at the end
of phase 2, where only the parasitic couplings of x see it.

Notch core
~~~~~~~~~~

The model's half circuit has the nodes of the notch core named in the tables of the switched-
capacitor notch document. Voltages are referred to vcm and are half of the differential ones.

==== ======================================= ==== =======================================
Node Net (p side)                            Node Net (p side)
==== ======================================= ==== =======================================
x    xp (front-end output)                   bp   bpp (band-pass output)
ib   bottom plate of cin                     bx   bottom plate of the summer's cx
sw   top plates of cin and cdamp             top  common top plate of cx, cbp, cdamp
fl   floating node                           vs   summer op-amp input
vg   band-pass op-amp input                  bb   bottom plate of cbp
lt   top plate of cloop                      bd   bottom plate of the summer's cdamp
lb   bottom plate of cloop                   out  outp
==== ======================================= ==== =======================================

Every capacitor of the netlist, MIM unit or extracted wiring capacitance, is lumped onto these
nodes by tcl/model_params.tcl. A net outside the table (supplies, vcm, the phase lines, bias and
the op-amps' inner nets) is an AC ground. The p and n halves are averaged. A capacitor from a
node to its own image in the other half counts twice its value to ground, and one to another
node's image is kept as a cross capacitor, whose charge at node A is C (vA + vB). Summed, the
capacitors form a charge matrix M, so that the charge on node i is (M v)_i.

In each phase a node is either set (to x or to vcm), or belongs to a floating group whose charge
is conserved from the end of the previous phase, or follows an op-amp output.

========================== =================================== ===================================
Group or node              End of phase 1                      End of phase 2
========================== =================================== ===================================
band-pass floating node    fl alone                            fl joined by sw
band-pass op-amp input     vg alone                            vg joined by lt
summer op-amp input        vs alone                            vs joined by top
set to x                   ib, bx                              none
set to vcm                 sw, lt, lb, top, bb, bd             ib, bx
band-pass output           bp = -A vg                          bp, lb, bb = -A vg
summer output              out = -A vs                         out, bd = -A vs
========================== =================================== ===================================

With the node voltages written as v = base + coef u, where u holds the three group voltages,
charge conservation on each group gives three linear equations in u, which the model solves by
Gaussian elimination. With ideal op-amps and the unit counts alone these equations reduce to the
transfer functions of the switched-capacitor notch document, which tests/test_model.tcl checks
to within 0.02 dB at 10 Hz and 0.1 dB at the notch (66.17 dB against 66.16 dB).

Charge injection of the switches and their junction capacitances are left out. The agreement
below did not need them.

Model bench
-----------

The model bench (`signoff sim signoff/rosnotch.toml model --corner C`) runs tcl/model.tcl once
for each corner. It prints the parameters with the simulation each came from, then the model's
gain_db, rejection_db (two-tone of 1 mV at 10 Hz and 50 Hz, 0.32 s) and edge_db (150 Hz against
10 Hz), and the same three at the 2.4 kHz clock with a 60 Hz tone in place of 50 Hz (gain60_db,
rejection60_db, edge60_db). The model's output is measured by the transistor benches' own
quadrature, run in ngspice on a stepped source that replays the model's record. At tt the bench also runs the twotone deck
on the channel with the notch core of the same netlist and prints error_db, the absolute
difference of the two rejections. A corner takes about 20 s, and tt about 5 minutes more for
the transistor run.

Results
-------

The following figures are from the model bench on the working tree (`signoff sim
signoff/rosnotch.toml model --corner C`, extracted notch core). The transistor rejections at
ss_cold and ff_hot are from the twotone bench of the last clean-clone CI run.

=================================== =========== =========== ===========
Figure                              tt          ss_cold     ff_hot
=================================== =========== =========== ===========
sc_ota open-loop gain (dB)          85.4        85.0        84.7
front-end gain (dB)                 40.43       40.44       40.48
front-end high-pass (Hz)            0.489       0.356       0.722
front-end upper pole (Hz)           7571        5588        10220
MIM unit 4.5 um x 4.5 um (fF)       43.25       50.21       36.93
model gain_db                       40.32       40.34       40.35
model rejection_db                  43.74       44.87       42.47
model edge_db                       -1.34       -1.35       -1.32
transistor rejection_db             44.09       44.69       43.11
error_db                            0.35        0.18        0.64
=================================== =========== =========== ===========

The table was taken before the op-amp's output stage was resized for the input range. After
that change the clean-clone CI run (signoff run signoff/rosnotch.toml) gives a model rejection
of 43.51, 44.58 and 42.35 dB at tt, ss_cold and ff_hot against 43.70, 45.14 and 43.12 dB on
transistors, a model gain of 40.32 to 40.35 dB and error_db 0.20 dB at tt.

The locked row model_agreement holds error_db to 3 dB at tt. The project's own rows hold the
model's gain to 40 dB plus or minus 1 dB, its rejection to at least 30 dB and its 150 Hz
response to at least -3 dB at every corner.

Where the residual comes from
-----------------------------

Scratch runs of the same model with the parameter file of a tt run of the model bench made
before the op-amp's output stage was resized for the input range (op-amp gain 85.4 dB, model
rejection 43.74 dB, transistors 44.09 dB), changed by hand, split the residual at 50 Hz. They
are not part of any bench.

====================================================== ================
Model at tt                                            rejection_db
====================================================== ================
MIM units only, op-amp gain 1e9                        66.13
MIM units only, op-amp gain 85.4 dB                    62.36
MIM units and extracted wiring, op-amp gain 1e9        44.44
MIM units and extracted wiring, op-amp gain 85.4 dB    43.74
====================================================== ================

The wiring capacitance of the drawn core, not the op-amp's finite gain, sets the depth of the
notch. A model from unit counts and op-amp gain alone would read 62 dB against the
transistors' 44 dB, which is the failing case of the design review's R7. Because the wiring
terms come from the same netlist that the transistors simulate, no capacitance is fitted and
the op-amp's error is counted once.

Fault
-----

The fault summer_bandpass_pair_as_damping draws one point-symmetric pair of the summer's
band-pass units as damping units, with the SPICE level edited to match (cbp 6 units, the
summer's cdamp 10). It passes LVS and is drawn like any other array, and the model follows it
through the extracted netlist. On a patched copy, the model bench gives a model rejection of
11.90 dB at ss_cold and 11.88 dB at tt, which fails model_rejection, and a model gain of
38.37 dB at tt, which fails model_gain. At tt the transistors of the patched channel give
11.92 dB and 38.44 dB, so the model still agrees within 0.04 dB (error_db).
