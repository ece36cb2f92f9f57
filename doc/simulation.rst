Simulation settings
===================

Every bench runs in ngspice through the sign-off command, whose configuration sets gmin to 1e-15
and the optran init line for all of them. On top of that, each clocked transient includes the
tolerances of its bench class from benches/lib, so that its figures lie within 0.5 dB of their
converged values. A figure counts as converged when it moves by less than 0.1 dB once the
tolerances are tightened tenfold.

Tolerances
----------

The rejection of the notch depends on how finely ngspice steps through the phase edges. At the
default truncation-error tolerance (trtol 7) the channel's two-tone bench read 43.70 dB at tt
against 45.27 dB converged. Smaller time steps between the edges change nothing (maxstep 2 us
instead of 10 us moved the notch bench by 0.01 dB), while a tighter trtol, or tighter absolute
tolerances that act through the same truncation-error test, move it by a decibel. The Newton
tolerances do not matter once the edges are stepped finely: the notch bench read 45.29 dB at
trtol 1 with ngspice's default reltol of 1e-3, and an earlier run at trtol 7 with reltol 1e-5,
vntol 1e-8, abstol 1e-15 and chgtol 1e-18 read 45.20 dB. That run took 45 to 80 minutes and was not
repeated here.

Each class include sets trtol through the parameter tolerance_scale (default 1), which a corner
or ``--at tolerance_scale=0.1`` can lower. A bench takes its class with one line among its
circuit lines, for example ``.include lib/clocked_tolerances.sp`` in a whole-channel transient
whose figure depends on the notch.

================================= ============================================ ===================
Include                           Benches                                      Settings
================================= ============================================ ===================
lib/clocked_tolerances.sp         twotone (and the model bench's two-tone)     trtol 1, KLU
lib/notch_tolerances.sp           notch, notch (notch core configuration)      trtol 2
none                              every other bench                            ngspice defaults
================================= ============================================ ===================

Every other setting is ngspice's default (reltol 1e-3, vntol 1 uV, abstol 1 pA, chgtol 1e-14 C,
trapezoidal integration), except where a bench sets its own: cm_step runs Gear with abstol
1e-18 and chgtol 1e-20, and overload runs Gear. The options line of an include is read: the
two-tone run at trtol 1 has 238,971 time points against 90,303 at the defaults.

The two-tone include also selects the KLU solver. On the first 20 ms of the two-tone run it took
82 s against 110 s for ngspice's default solver, and the whole run at trtol 1 read 45.271 dB with
KLU and 45.263 dB without. The two-tone operating point was run with KLU at tt, ss_cold and
ff_hot. KLU is not selected elsewhere, because the settling bench's operating point failed under
it at tt. Most records below ran with KLU; on the notch bench at the defaults it gave the same
figures as the default solver to six digits and took about 10 % less time.

The notch benches drive the core from sources, so their output carries no slow baseline. They
take one evenly weighted 10 Hz period after the notch has settled (0.12 to 0.22 s, with the
variable quad_flat of benches/lib/quadrature.sp) instead of two Hann-weighted periods, and stop
at 0.22 s. On the same run at trtol 2 the rejection read 45.033 dB with two Hann periods and
45.030 dB with one even period.

Convergence records
-------------------

Each record is one bench at tt, run by ``signoff sim CONFIG BENCH --corner tt --samples 0`` on
this branch from commit 93baacf on, with the settings shown, or by ngspice directly on the deck that such a run wrote
(build/.../run.sp) with one options line added after the configuration's. The notch core is the
extracted one in every channel and notch run; the front end, bias and clock generator are
schematics. CPU time is the run's wall time on a machine with free cores, one ngspice thread.

Two-tone (signoff/rosnotch.toml, twotone):

======================================= ============ ============== ========
Settings                                gain_db      rejection_db   CPU (s)
======================================= ============ ============== ========
defaults (trtol 7), before              40.380       43.70          392
trtol 2, KLU                            40.386       45.96          658
trtol 1, KLU (bench setting)            40.386       45.27          913
trtol 1                                 40.385       45.26
trtol 0.1, KLU                          40.382       45.19          1504
======================================= ============ ============== ========

The rejection moves by 0.085 dB from trtol 1 to trtol 0.1, so the bench setting is itself
converged. The error is not monotonic in trtol (trtol 2 reads 0.69 dB high), which is why the
bench does not run at trtol 2. The first row is ``signoff sim signoff/rosnotch.toml twotone
--corner tt --samples 0`` on the deck of commit 93baacf, the trtol 2 row the same command on the
deck with the class include at trtol 2, and the trtol 1 row ``signoff sim corners/converged.toml
twotone --corner tt_fine --samples 0`` with tt_fine set to that trtol. The trtol 0.1 row is ngspice
run directly on the deck that the first command wrote, with the options line added. The row
without KLU is the first command at commit a12bb66; it took 1650 s on a machine loaded with other
runs, so its time is left out.

Notch, channel configuration (signoff/rosnotch.toml, notch; bias and clock generator included).
Rows marked 0.32 s run to 0.32 s and take two Hann-weighted periods from 0.12 s, as the bench did
before; rows marked 0.22 s take one even period from 0.12 s, as it does now.

=============================================== ============ ============== ========
Settings (KLU in every row but the first)       gain_db      rejection_db   CPU (s)
=============================================== ============ ============== ========
defaults (trtol 7), 0.32 s, before              -0.1148      44.13          262
defaults, 0.32 s                                -0.1148      44.13          230
maxstep 2 us, 0.32 s                            -0.1143      44.12          399
chgtol 1e-18, 0.32 s                            -0.1108      44.93          444
vntol 1e-8, abstol 1e-15, chgtol 1e-18, 0.32 s  -0.1134      45.02          596
Gear, 0.32 s                                    -0.1122      44.60          402
trtol 1, 0.32 s                                 -0.1119      45.29          639
trtol 2, 0.32 s                                 -0.1111      45.03          432
trtol 2, 0.22 s (bench setting)                 -0.1111      45.03          266
trtol 0.1, 0.32 s                               -0.1130      45.19          916
trtol 0.1, 0.22 s, same run                     -0.1130      45.19
trtol 0.01, 0.22 s                              -0.1130      45.20          1268
=============================================== ============ ============== ========

The rejection moves by 0.007 dB from trtol 0.1 to trtol 0.01, so 45.19 dB is the converged
figure, and the bench setting (trtol 2) lies 0.16 dB below it. The 0.32 s rows ran the deck of
commit 93baacf with the options added, and the 0.22 s rows of the last two runs were taken from
the same records. The bench-setting row is ``signoff sim signoff/rosnotch.toml notch --corner tt
--samples 0`` on the deck as it now stands, and the trtol 0.01 row is that deck at
tolerance_scale 0.005.

Notch, notch core configuration (signoff/notch_core.toml, notch; phases and bias from sources):
the bench setting (trtol 2, 0.22 s) read 45.755 dB of rejection and -0.1132 dB of gain in 51 s
(``signoff sim signoff/notch_core.toml notch --corner tt --samples 0``), and 45.757 dB and
-0.1130 dB at trtol 0.2 (the same command with ``--at tolerance_scale=0.1``), so the bench
setting is itself converged. Before the change the bench read 45.958 dB and -0.1143 dB at ngspice's defaults
with two Hann periods to 0.32 s (113 s, deck of commit 93baacf).

Band edge (signoff/rosnotch.toml, bandedge): the 150 Hz response against 10 Hz read -1.3373 dB at
ngspice's defaults (trtol 7, 383 s, before and after) and -1.3394 dB at trtol 0.7 with KLU (1013
s), so the bench keeps the defaults.

The front-end benches offset, lf_gain and cm_mains run the front end with its sampling load held
still, so they have no clock edges. At ngspice's defaults they read 0.0001, -0.217 and 0.0187 dB,
and with every tolerance tightened tenfold (reltol 1e-4, vntol 1e-7, abstol 1e-13, chgtol 1e-15,
trtol 0.7) 0, -0.221 and 0.0182 dB, so they keep the defaults. Each run takes 4 to 11 s.

The settling bench (settle, 301 s at tt) read 0.00051 % at ngspice's defaults, 0.00065 % with
maxstep 10 us instead of 2 us, and 0.0012 % at trtol 0.7. Its figure is a residue of about 1e-5
of the kick, a hundred times below the 0.05 % limit, and it has not converged to 5 % at any
setting that was run, so it stands in signoff/pending. The bench keeps its 2 us steps and the
defaults.

The input-range row is a difference of two 10 Hz gains on the
whole channel, and the two-tone bench's 10 Hz gain moved by less than 0.01 dB between trtol 7,
1 and 0.1, so input_range keeps ngspice's defaults. It was not rerun at tighter tolerances.

Windows of the whole-channel benches
------------------------------------

The two-tone, band-edge, input-range and mode-switch benches take one 10 Hz period after the
notch has settled (0.12 to 0.22 s) and stop at 0.22 s, where they ran two Hann-weighted periods to
0.32 s. The 10 Hz tone is weighted evenly over its one period. The front end's high-pass
baseline then leaks into it, by about its slope over the window, 0.3 % of the tone at tt and
0.6 % at ff_hot by hand, which is 0.03 to 0.05 dB of gain. The mains tone (and the 150 Hz tone)
keeps its Hann weighting over the same 0.1 s, which holds five 50 Hz or six 60 Hz periods, so
that the baseline's slope stays out of the rejection's residual and the 10 Hz tone, four bins
away, does not reach it. On one two-tone run at tt at trtol 1 (``signoff sim
signoff/rosnotch.toml twotone --corner tt --samples 0`` on a copy of the deck that printed both
windows) the two windows gave gain_db 40.392 and 40.386 dB and rejection_db 45.281 and 45.267 dB.
The same comparison at ff_hot was started and stopped unfinished.

The 60 Hz mode's gain and rejection come from the mode-switch run rather than from a two-tone run
of their own. The clock changes from 2 kHz to 2.4 kHz at 20 ms, while the notch still rings
from its start, and the window is 0.12 to 0.22 s, 0.1 s after the change, when the notch has
settled at 2.4 kHz (it settles to 1e-4 in about 96 ms there). At tt and trtol 1 that run read
gain60_db 40.404 dB and rejection60_db 45.263 dB and a switch settling time of 0.1 s (``signoff
sim signoff/rosnotch.toml mode_switch --corner tt --samples 0``, without KLU), against 40.402 and
45.32 dB from a two-tone run of its own at 2.4 kHz on the front end before its common-mode
path was added. The settling windows of the mode-switch bench run up to 0.2 s after the change,
so that a figure above the row's 0.2 s limit can still be read.

The clocked whole-channel benches have a time-out of 60 minutes in the configuration, since two
runs share each core on a two-core machine.

Converged figures
-----------------

``make converged`` runs the two-tone bench of corners/converged.toml, which includes the channel's
configuration and adds each corner at tolerance_scale 0.1 (trtol 0.1), in both modes: the 2 kHz
clock with 10 and 50 Hz tones (tt_fine, ss_cold_fine, ff_hot_fine) and the 2.4 kHz clock with
10 and 60 Hz tones (the same corners with _60hz). The two-tone deck takes the clock and the mains
tone as the parameters fclk and notch_hz (defaults 2000 and fclk/40). One run takes about 25 to
30 minutes.

The target was run at tt in the 2 kHz mode, as ``signoff sim corners/converged.toml twotone
--corner tt_fine --samples 0`` (with KLU, 1705 s): gain_db 40.382 and rejection_db 45.19, against
40.386 and 45.27 from the bench at tt. In the 60 Hz mode the bench setting read gain_db 40.402
and rejection_db 45.32 (``signoff sim signoff/rosnotch.toml twotone --corner tt --samples 0 --at
fclk=2400 --at notch_hz=60``, about 1600 s on a loaded machine). Its converged run
(tt_60hz_fine) was started and stopped unfinished, and the other corners were not run.

Bench CPU times
---------------

The table gives the time of each bench in the whole run of signoff/rosnotch.toml in the
clean-clone .ci/run of commit ad043e6 under ``taskset -c 0,1``, summed over its corners and
samples. Each is the time from a run's deck to its log in build/signoff/rosnotch/spec, with two
runs sharing the two cores, so it is close to the CPU time of one core. The model bench and the
fault reruns (788 s of wall time) are not in this sum, nor is the notch core's configuration.

=============================== ======= ==========================================================
Bench                           Time    Runs
=============================== ======= ==========================================================
notch                           3219 s  tt and 8 mismatch samples
mode_switch                     2594 s  three corners
twotone                         2313 s  three corners
input_range                     1474 s  three corners
cm_mains                        557 s   three corners, 10 samples at tt, 5 at each extreme
settle                          518 s   three corners at 2 and 2.4 kHz
cm_drift                        467 s   three corners, 10 samples at tt, 5 at each extreme
bandedge                        290 s   tt
cm_window                       211 s   three corners and 30 mismatch samples at tt
overload                        156 s   three corners
clkgen                          137 s   three corners at 2 and 2.4 kHz
bandpass_loop, summer_loop      237 s   three corners each
every other bench                       under 50 s each
total                           12347 s
=============================== ======= ==========================================================

With the model bench, the faults, the notch core's configuration, the builds and the test
command, the whole run took 7574 s of wall time on two cores (126 minutes, about 15,000 CPU
seconds at most) against the 9,000 s that 75 minutes on two cores allow and CI's 120-minute
limit, so the two-core target stands in the pending list. The notch bench, whose nine runs take
about 3,200 s, is the largest share. Its runs hold the clock generator and the bias, which set
most of the time points, and a notch run driven from sources takes 51 s (notch core
configuration).

Front-end bench times
---------------------

The settling bench drives the electrodes with 2 mV differential at 100 Hz, starting from zero at
5 ms, and measures the phi1 windows centred on its crests at 7.5 ms and 12.5 ms. The run ends at
12.8 ms in place of 75.3 ms. A crest of the 100 Hz tone puts the outputs at the level of a 10 Hz
crest with no slope, and the kick that it gives is about 5 % larger (42.8 and 44.1 mV at
ss_cold against 40.8 and 42.1 mV at the 10 Hz crests of 25 ms and 75 ms). The measurement, the
twin subtraction and the 2 us maximum step over the whole run are unchanged.

The overload bench runs its six electrode steps with a 1 ms maximum step (100 points in a
10 Hz period) in place of 0.1 ms. The 0.6 s run with a normal signal keeps 0.1 ms, since it looks
for any dip of the reset line. Every step run still lasts 10.55 s and reads all fifty 0.2 s
windows, so a gain that is not back within 10 s still leaves no figure and fails the row.

The tightened runs use a tenth of the maximum step, the setting on which both figures depend
(0.2 us for settle, 0.1 ms for overload, which is the old setting). CPU times are user seconds
of one core from /usr/bin/time. The circuit is that of commit c4aa489 in every run (schematic
blocks with the extracted notch core in settle, schematic blocks in overload).

================ ========= ======== =========== ======== =========== =============
Bench            Corner    Clock    Old figure  Old time New figure  Tightened
================ ========= ======== =========== ======== =========== =============
settle (%)       ss_cold   2 kHz    0.00699     444 s    0.00758     0.00771
settle (%)       ss_cold   2.4 kHz  0.0346      380 s    0.0373      0.0369
settle (%)       tt        2 kHz    5.3e-05     463 s    8.0e-05     not run
settle (%)       tt        2.4 kHz  not run              0.00097     not run
overload (s)     tt        none     0           550 s    0           0 (old run)
overload (s)     ss_cold   none     7.2         583 s    7.2         7.2 (old run)
================ ========= ======== =========== ======== =========== =============

The new settling figures lie within 1.7 % of the tightened ones at ss_cold, and they read about 8 %
more than the old deck at both clocks, so the new deck is the stricter one. The new settling runs
took 153 s for the two clock points at ss_cold and 177 s for the two at tt, so about 76 to 89 s
each. The tightened settling runs took 452 s and 453 s at ss_cold. They were not made at tt, where
both settling figures lie below 0.002 %, the absolute allowance of that figure. The new overload
runs took 86 s at tt and 78 s at ss_cold. The 10 Hz gain before the step read 40.498 dB with 1 ms
steps and 40.499 dB with 0.1 ms steps at tt and ss_cold, and the reset released 39 to 44 ms after
the steps of 300 and 50 mV at ss_cold in both.

At ss_cold the overload figure is 7.2 s with either maximum step, against 0.2 s in the results of
commit e40a85d. The -20 mV step does not close the reset there, and the gain comes back through the
pseudo-resistors. The +20 mV step closes it for 0.56 s and reads 0.6 s.

The runs were made as follows, each deck under the named folder at spec/BENCH/CORNER/run.sp:

- ``/usr/bin/time -v signoff sim signoff/rosnotch.toml settle --corner ss_cold --at fclk=2000
  --samples 0 -j 1 --out build/sim_settle_base_ss`` on the old deck (commit c4aa489).
- ``/usr/bin/time -v signoff sim signoff/rosnotch.toml settle --corner ss_cold --samples 0 -j 1
  --out build/sim_settle_new_ss`` and the same with ``--corner tt --out build/sim_settle_new_tt``
  on the new deck.
- ``/usr/bin/time -v signoff sim signoff/rosnotch.toml overload --corner tt --samples 0 -j 1
  --out build/sim_overload_base_tt`` on the old deck, and the same with ``--corner ss_cold --out
  build/sim_overload_new_ss`` on the new one.
- ``/usr/bin/time ngspice -b run.sp`` on copies of those run decks: the new settling deck at
  ss_cold with ``tran 0.1u 12.8m 0 0.2u`` at each clock, the old settling deck at ss_cold with
  ``.param fclk=2400`` and at tt, the overload deck at tt with ``tran 1m 10.55 0 1m`` in the step
  runs, and at ss_cold with ``tran 0.1m 10.55 0 0.1m``.

Other benches
~~~~~~~~~~~~~

The other benches of the channel configuration were each run once at ss_cold, with ``/usr/bin/time
signoff sim signoff/rosnotch.toml BENCH --corner ss_cold --samples 0 -j 1``, except cmrr, whose
deck runs only as mismatch samples. The times include a few seconds of netlist preparation. The
two-tone, mode-switch, input-range, band-edge, model and notch benches are not listed here.

============== ============= ===============================================
Bench          CPU time (s)  Run
============== ============= ===============================================
noise          24.3          ss_cold
cmrr           82.4          tt, 30 mismatch samples in all, 2 of them void
offset         17.4          ss_cold
frontend_loop  5.6           ss_cold
bandpass_loop  42.1          ss_cold
summer_loop    43.9          ss_cold
startup        1.2           ss_cold
clkgen         50.8          ss_cold, 2 and 2.4 kHz together
lf_gain        10.3          ss_cold
cm_step        38.5          ss_cold
cm_window      10.1          ss_cold, nominal
cm_window      392.5         tt, 30 mismatch samples in all, 2 of them void
cm_mains       7.4           ss_cold
cm_drift       15.8          ss_cold
============== ============= ===============================================

No single run of these takes more than 100 s. The 30 samples of cm_window took 392 s in all (13 s
each) with the mismatch runs made at ``--corner tt --samples 30``, so its ramp now runs with a 20
ms maximum step in place of 10 ms (0.2 mV of the 10 mV/s ramp a step). On copies of the nominal
ss_cold run deck, by ``/usr/bin/time ngspice -b run.sp``, the 20 ms step took 6.5 s and read a
margin of 42.4105 mV and a standing fraction of 0.493071, against 42.4103 mV with the old 10 ms
step (signoff sim), 42.4102 mV and 0.493073 at 2 ms (38 s), and the window edges moved by less than
0.001 mV. The new deck gives 42.4105 mV and 0.493071 at ss_cold in 8.6 s under ``signoff sim
signoff/rosnotch.toml cm_window --corner ss_cold --samples 0 -j 1 --out build/sim_cmw_new_ss``. The
other decks are unchanged. In both mismatch runs the operating point failed in samples 3 and 9, so
the rows cmrr_50hz and frontend_reset_window_mismatch had no figure (Design notes, Bench run
times).
