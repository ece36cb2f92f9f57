Input range
===========

Design
------

The channel must take an electrode signal of 5 mV peak. At the channel's 40.4 dB of gain this
drives the front-end outputs and the channel outputs to about 0.53 V peak differential, which is
far larger than any operating-point bench reaches. The behavioural model is linear, so the range
is judged on transistors only: the whole channel with the front end, bias and clock generator as
schematics and the notch core as extracted from its layout.

The range holds when the 10 Hz gain at 5 mV peak stays within 0.5 dB of that at 1 mV peak at
every corner. The saturation margins over the same swing show how much of that holds by loop gain
alone, and they are rows of the project with the usual 50 mV floor.

Gain shift
----------

benches/input_range.sp drives the channel through the electrode model (51 kOhm parallel to 47 nF
on each side), clocks it at 2 kHz through 1 kOhm with 20 ns edges and loads each output with
2 pF. It runs the channel twice, reset between runs, with 10 Hz at 1 mV and then at 5 mV peak
differential, each with a 1 mV peak 50 Hz tone on top. The gains come from Hann-weighted
quadrature integrals over 0.12 to 0.32 s, as in the two-tone bench, and range_shift_db is the
gain at 5 mV less the gain at 1 mV. One run takes about 9 min at each corner.

Saturation over the swing
-------------------------

The front-end and bias devices keep their schematic names inside the channel, so the bench saves
vds and vdsat of the devices that the front-end loop bench lists, renamed under xchannel, at
every time point. benches/lib/sat_window.sp takes the smallest vds - vdsat of each over the
5 mV run's window and prints the tightest as frontend_sat_mv. Saving the device vectors must
follow the reset, because reset clears ngspice's save list.

The op-amps of the notch core are extracted transistors with renumbered names, so their margins
are measured in two steps:

1. The channel bench prints the largest differential output of each op-amp over the 5 mV run's
   window, between bpp and bpn for the band-pass and between the channel outputs for the summer
   (bandpass_swing_mv, summer_swing_mv, extracted core).
2. The op-amp loop benches, which use the schematic op-amp with its real bias and loads, hold the
   op-amp's differential output at a fixed level of either sign by bisection on the DC value of
   the source at the input break, in both phases. benches/lib/sat_swing.sp finds each level and
   takes the tightest vds - vdsat over the op-amp's saturated devices (sat_swing_margin_mv).

The held levels are 200 mV for the band-pass and 550 mV for the summer. The rows
bandpass_range_swing and summer_range_swing check at every corner that the channel never swings
further than the level its loop bench holds, so the margin covers the measured swing. The held
output sets the differential level only, and the output common mode is that of the op-amp's own
common-mode loop at DC.

Results
-------

Every figure comes from `signoff sim signoff/rosnotch.toml input_range --corner tt,ss_cold,ff_hot
-j 2` (whole channel, notch core extracted, other blocks schematic) or from `signoff sim
signoff/rosnotch.toml bandpass_loop summer_loop --corner tt,ss_cold,ff_hot -j 2` (schematic
op-amp).

================================= ========= ========= ========= ============================
Figure                            tt        ss_cold   ff_hot    Limit
================================= ========= ========= ========= ============================
input_range.gain_1mv_db           40.380    40.382    40.375
input_range.gain_5mv_db           40.330    40.351    40.219
input_range.range_shift_db        -0.050    -0.032    -0.156    -0.5 to 0.5 (project)
input_range.frontend_sat_mv       34.8      34.0      -43.9     at least 50 (project), unmet
input_range.bandpass_swing_mv     176.4     176.1     175.5     at most 200 (project)
input_range.summer_swing_mv       526.9     525.1     521.6     at most 550 (project)
bandpass_loop.sat_swing_margin_mv 136.8     131.8     147.7     at least 50 (project)
summer_loop.sat_swing_margin_mv   128.8     84.4      100.5     at least 50 (project)
================================= ========= ========= ========= ============================

The gain shift is met at every corner, and so are both op-amp swing margins. The front-end
margin is not. In the front end the output nfet cascode on the outp side (xmn12) sets the
margin at tt and ff_hot, and the tail source of a common-mode sense pair (xmpc5) at ss_cold. The
front end still holds the gain through its loop gain, so that row stands open in the pending list
until its output stage gets more headroom.

The two op-amp rows come from the op-amp whose folding nodes sit near 0.2 V (see the notch
document, Op-amp), and the input_range rows from the one before it. The new op-amp in the same
run at ff_hot gives a range_shift_db of -0.088 dB, a gain_5mv_db of 40.287 dB, a
frontend_sat_mv of -38.0 mV, a bandpass_swing_mv of 175.4 mV and a summer_swing_mv of 529.4 mV
(`signoff sim signoff/rosnotch.toml input_range --corner ff_hot`).
