rosnotch datasheet
==================

Description
-----------

rosnotch is one analog channel for a single-lead ECG on SKY130 with 1.8 V devices. It amplifies
the difference of two electrodes by 40 dB up to 150 Hz and removes 50 Hz mains with a
switched-capacitor notch centred at one fortieth of its clock. Input capacitors block the
electrode offset ahead of any gain, and pseudo-resistors in the feedback set a high-pass corner
near 0.5 Hz (0.32 to 0.72 Hz over the corners).
The notch zeros are placed by capacitor ratios and the clock alone, so the notch frequency
follows the clock and does not drift with process or temperature. A 2 kHz clock puts the notch at
50 Hz and a 2.4 kHz clock at 60 Hz, with no other change. The channel has no trim input
and no reference pin, and its common-mode level vcm is generated inside.

Block diagram
-------------

::

          +-------------+  fep/fen  +------------+  bpp/bpn  +-----------+
   inp -->| frontend    |---------->| bandpass   |---------->|  summer   |--> outp
   inn -->| fe_ota,     |     |     | sc_ota     |           |  sc_ota   |--> outn
          | Cin, Cf, PR |     +---------------------------->|           |
          +-------------+                                    +-----------+
                ^                 ^   phi1, phi2 and complements  ^
                | ib_fe, vcm, vpr | ib_bp, ib_sum                 |
          +-------------+   +-----------+
          | bias        |   | clkgen    |<-- clk (2 or 2.4 kHz)
          +-------------+   +-----------+

The front end is a capacitively coupled, fully differential folded-cascode amplifier with an lvt
PMOS input pair, pseudo-resistor feedback and continuous-time common-mode feedback. The bias of
each pseudo-resistor follows a buffered copy of the input it spans, so that up to 300 mV of mains
common mode on the electrodes leaves its conductance, and the high-pass corner, where they are.
A lead bias of 50 MOhm from each electrode pin to vcm defines the potential of the body, which
floats on a battery-powered patch, so a drift of the electrodes' half-cell potentials moves the
body and leaves the inputs where they are. The mains and drift conditions below hold over the
fixed-seed mismatch runs of the sign-off configuration. A common-mode detector on the inputs and
a swing detector on the outputs close a reset across the feedback capacitors after an electrode
is lifted, stepped or overloaded, and open it once the inputs are back in their window.

The notch core contains a multiple-feedback band-pass centred at fclk/40 and a summing stage
that subtracts the band-pass output from the front-end output, each with its own folded-cascode
op-amp. Both stages sample the front-end output on the same phi1 edge, so the notch zeros sit on
the unit circle. The output is updated once a clock period and held in between.

A constant-gm beta-multiplier bias with start-up supplies the reference currents, vcm and the
pseudo-resistor gate line vpr. A cross-coupled clock generator makes the non-overlapping phases
phi1 and phi2 and their complements from clk.

Pins
----

The pins are those of ``.subckt rosnotch`` in spice/rosnotch.spice.

========== ========= ====================================================================
Pin        Direction Description
========== ========= ====================================================================
vdd        supply    1.62 to 1.98 V
vss        supply    ground
inp, inn   input     electrodes, AC coupled on chip, each with 50 MOhm of lead bias to vcm
clk        input     2 kHz for the 50 Hz notch or 2.4 kHz for 60 Hz, 50 % duty, CMOS levels
outp, outn output    notch output, differential about vcm, held between clock updates
========== ========= ====================================================================

Operating conditions
--------------------

==================== ===========================================================================
Condition            Value
==================== ===========================================================================
supply               1.62 to 1.98 V
temperature          0 to 70 C
clock                2 or 2.4 kHz, 50 % duty, driven through 1 kOhm with 20 ns edges
electrodes           51 kOhm in parallel with 47 nF in series with each input
electrode signal     differential about a common mode anywhere within the supply, with up to
                     300 mV peak of 50 Hz common mode and 0.5 V/s of drift of both half-cell
                     potentials, the body floating on up to 1 nF
output load          2 pF on each of outp and outn
==================== ===========================================================================

Every figure is taken at three sign-off corners, which hold the ends of these ranges.

======== ========= ======== =========== =====================
Corner   Process   vdd (V)  Temperature Resistors, capacitors
======== ========= ======== =========== =====================
tt       tt        1.80     27 C        typical
ss_cold  ss        1.62     0 C         high
ff_hot   ff        1.98     70 C        low
======== ========= ======== =========== =====================

Characteristics
---------------

The table lists every row of the sign-off configuration with its limit and its figure at each
corner, in that row's unit, from the run named above it. Source says whether the figure
comes from the schematic, from a circuit that holds the extracted notch core (the other blocks
as schematics), or from the behavioural model. A row with samples is given as the range over its
fixed-seed mismatch run, and a row held at one corner has a figure at tt alone. Rows that are not
met are listed under Open items.

.. include:: results.rst

The noise rows are estimates from ``.noise``, because ngspice has no periodic noise analysis.
They add the fold-over of wideband noise sampled at 2 kHz, the 4kTG noise of the
pseudo-resistors and the other paths from each amplifier input to a fixed level, which the
transistor models leave out, and the sampling kT/C of both notch stages referred to the input.
The stretch rows are printed and gate nothing. The 60 Hz
columns hold the rows of the 60 Hz mode. Its gain and rejection come from the mode-switch run,
0.1 s after the clock has changed from 2 kHz to 2.4 kHz.

Open items
----------

The following are not met or not built, and stand in the pending list of the sign-off
configuration, which CI prints.

========================================= =====================================================
Item                                      State
========================================= =====================================================
frontend_reset_hysteresis                 The Cf reset has no added hysteresis or fixed
                                          minimum width yet, and the lead bias does not drop
                                          to a low value while the reset is closed.
frontend_well_junctions                   One pseudo-resistor device keeps its n-well on the
                                          input, and that junction's leakage is not simulated.
frontend_drift_records                    Drift is run at 1 nF of body capacitance only, and
                                          the conversion of common mode by electrodes of
                                          unequal impedance is estimated, not run.
frontend_mains_long                       Over 20 s of 300 mV mains at ff_hot the inputs' mean
                                          level walks to about -0.11 V against vcm, still
                                          moving; a 20 s run by hand over 10 samples a corner
                                          read 70.9 dB or more, no reset; the rows run 1 s.
settle_converged                          The settling figure is not shown converged to 5 % at a
                                          tenth of trtol at ss_cold.
sc_ota_extracted_loops                    The op-amp loop benches run on the schematic op-amp,
                                          because their saturation measure names the schematic's
                                          devices.
frontend, channel                         The front end, and the channel as one cell, are not
                                          drawn yet.
========================================= =====================================================

Typical performance
-------------------

Every plot below is generated by ``make plots`` and committed with its generator.

.. figure:: plots/twotone.png
   :width: 800px

   Two-tone transient of the whole channel, 10 Hz and 50 Hz at 1 mV each, at tt
   (``signoff sim plots/plots.toml twotone_wave --corner tt``). The notch core is its extracted
   layout and the other blocks are schematic. The electrode voltage is drawn 100 times larger
   than it is. The rows now take gain and rejection over 0.12 to 0.22 s, after the notch has
   settled.

.. figure:: plots/noise_density.png
   :width: 800px

   Input-referred noise density of the front end with its bias, an estimate from ``.noise``
   (``signoff sim plots/plots.toml noise_density --corner tt,ss_cold,ff_hot``, schematic). The
   solid curves add the 4kTG noise of the paths from each amplifier input to a fixed level, with
   G from a common-mode AC run at the same corner. The dashed curve is the transistors alone at
   tt. The fold-over term of the noise rows is not in the curves. Dotted lines mark the 0.5 to
   150 Hz band.

.. figure:: plots/response.png
   :width: 800px

   Magnitude response of the channel from 0.1 Hz to 950 Hz, from the behavioural model at tt
   with the parameters of ``signoff sim corners/records.toml model_params --corner tt``
   (``make plots``). Each point is one 1 mV tone through the model.

.. figure:: plots/notch_detail.png
   :width: 800px

   The notch from 45 to 55 Hz in steps of 0.25 Hz, from the same model run.

Layout
------

Only the notch core is drawn. The front end, bias and clock generator are simulated as
schematics with estimated wire loads.

.. figure:: plots/notch_core_layout.png
   :width: 800px

   The notch core as drawn in Magic by ``make layout``, 309 um wide and 295 um high, with
   contacts and vias hidden. The MIM array of both stages, with its ring of dummy units, fills
   the top. Below it lie the routing channel, the row of 32 transmission gates with the four
   phase lines, and the two op-amps, the summer's left of the seam and the band-pass's right of
   it. The n halves of the array and the switch row mirror the p halves about the seam.

Verification
------------

Every row is judged by ``signoff`` at the three corners, on transistors except
model_agreement, which compares the behavioural model with them. The channel holds no synthesised logic, and the clock generator is a
transistor leaf cell, so there is no logic testbench, Icarus reset test or OpenROAD flow.
