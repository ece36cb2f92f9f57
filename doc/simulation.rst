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
