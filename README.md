# rosnotch

rosnotch is a single-lead ECG analog front end for SKY130 with 1.8 V devices. A capacitively
coupled fully differential amplifier gives 40 dB of gain and a high-pass corner near 0.5 Hz (0.32
to 0.72 Hz over the corners). A switched-capacitor notch centred at one fortieth of the clock
follows it: a multiple-feedback band-pass whose output a switched-capacitor summing stage
subtracts from the amplifier output. The summing stage samples the amplifier output on the same
phi1 edge as the band-pass, so the notch zeros sit on the unit circle, placed by capacitor ratios
and the clock alone. With the 2 kHz clock the notch is at 50 Hz, and with a 2.4 kHz clock at 60
Hz, with no other change. A constant-gm bias and a non-overlapping clock generator complete the
channel. There is no trim input and no reference pin.

```
        +-------------+  fep/fen  +------------+  bpp/bpn  +-----------+
 inp -->| frontend    |---------->| bandpass   |---------->|  summer   |--> outp
 inn -->| fe_ota,     |     |     | sc_ota     |           |  sc_ota   |--> outn
        | Cin, Cf, PR |     +---------------------------->|           |
        +-------------+                                    +-----------+
              ^                 ^   phi1, phi2 and complements  ^
              | ib_fe, vcm, vpr | ib_bp, ib_sum                 |
        +-------------+   +-----------+
        | bias        |   | clkgen    |<-- clk (2 kHz)
        +-------------+   +-----------+
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | electrodes, AC coupled on chip, each with 50 MOhm of lead bias to vcm |
| clk | input | 2 kHz for a 50 Hz notch or 2.4 kHz for 60 Hz, 50 % duty, CMOS levels |
| outp, outn | output | notch output, differential about vcm, held between clock updates |

## Results

The rows below were selected from the table that `tcl/results_table.tcl` made from the values file
of the clean-clone .ci/run of commit ad043e6 under `taskset -c 0,1`, with shared/ beside it and an
empty HOME; the datasheet holds every row. That run ended in SIGNOFF PASS for both configurations
and `289 passed, 0 failed`, and took 7574 s, more than CI's 120 minutes on two cores
(`signoff/pending`, ci_two_cores). The notch core is its extracted layout in every channel run; the
front end, bias and clock generator are schematics; model rows are the behavioural model. Rows that
are not met, or have no figure for another reason, stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | tt 60 Hz | ss_cold 60 Hz | ff_hot 60 Hz | Source |
|---|---|---|---|---|---|---|---|---|
| gain_10hz, gain_10hz_60hz_mode (dB) | 39.0 to 41.0 | 40.22 | 40.21 | 40.22 | 40.24 | 40.23 | 40.24 | extracted notch core |
| rejection_50hz, rejection_60hz (dB) | at least 30.0 | 45.19 | 45.85 | 43.97 | 45.28 | 45.77 | 44.03 | extracted notch core |
| supply_current (uA) | at most 20.0 | 14.19 |  |  |  |  |  | extracted notch core |
| noise_irn (uVrms) | at most 25.0 | 10.51 | 10.44 | 11.08 |  |  |  | schematic |
| cmrr_50hz (dB) | at least 70.0 | 72.52 to 110.3 (30 samples) |  |  |  |  |  | schematic |
| offset_gain (dB) | at most 1.0 | 0.0752 | 0.0581 | 0.0538 |  |  |  | schematic |
| frontend_pm (deg) | at least 60.0 | 91.48 | 91.69 | 91.43 |  |  |  | schematic |
| frontend_cm_pm (deg) | at least 45.0 | 50.65 | 53 | 48.61 |  |  |  | schematic |
| model_agreement (dB) | at most 3.0 | 1.686 |  |  |  |  |  | model against extracted |
| notch_core_rejection (dB) | at least 40.0 | 45.03 |  |  |  |  |  | extracted notch core |
| notch_core_mismatch (dB) | at least 40.0 | 44.73 to 48.87 (8 samples) |  |  |  |  |  | extracted notch core |
| clock_nonoverlap, clock_nonoverlap_60hz_mode (ns) | at least 100.0 | 260 | 442 | 183 | 257 | 447 | 184 | schematic |
| band_edge_150hz (dB) | at least -3.0 | -1.321 |  |  |  |  |  | extracted notch core |
| frontend_settling, frontend_settling_60hz (%) | 0.0 to 0.05 | 6.42e-05 | 0.006916 | 5.616e-07 | 0.0007731 | 0.03446 | 1.752e-05 | extracted notch core |
| frontend_highpass (Hz) | 0.05 to 2.0 | 0.4409 | 0.3224 | 0.7164 |  |  |  | schematic |
| frontend_input_recovery (s) | at most 10.0 | 0.03902 | 0.05634 | 0.0266 |  |  |  | schematic |
| frontend_reset_window (mV) | at least 20.0 | 56.86 | 49.16 | 66.06 |  |  |  | schematic |
| frontend_reset_window_mismatch (mV) | at least 15.0 | 47.98 to 63.54 (30 samples) |  |  |  |  |  | schematic |
| frontend_standing_window | 0.0 to 1.0 | 0.1422 | 0.2527 | 0.15 |  |  |  | schematic |
| frontend_overload_recovery (s) | at most 10.0 | 0 | 0 | 0 |  |  |  | schematic |
| frontend_mains_common_mode (dB) | at most 0.2 | 0.0122 | 0.0082 | 0.014 |  |  |  | schematic |
| frontend_mains_cmrr (dB) | at least 70.0 | 139.3 | 136.1 | 137.6 |  |  |  | schematic |
| frontend_mains_cmrr_mismatch (dB) | at least 70.0 | 75.65 to 100.3 (10 samples) |  |  |  |  |  | schematic |
| frontend_mains_resets_mismatch | 0 to 0 | 0 to 0 (10 samples) |  |  |  |  |  | schematic |
| frontend_mains_cmrr_mismatch_corners (dB) | at least 70.0 | 71.14 to 100.2 (10 samples) |  |  |  |  |  | schematic |
| frontend_drift_resets_fast | 0 to 0 | 0 | 0 | 0 |  |  |  | schematic |
| frontend_drift_resets_fast_mismatch | 0 to 0 | 0 to 0 (10 samples) |  |  |  |  |  | schematic |
| frontend_drift_gain_mismatch (dB) | at most 0.2 | 0.0004 to 0.0068 (10 samples) |  |  |  |  |  | schematic |
| model_gain, model_gain_60hz_mode (dB) | 39.0 to 41.0 | 40.18 | 40.18 | 40.26 | 40.2 | 40.2 | 40.28 | model |
| model_rejection, model_rejection_60hz (dB) | at least 30.0 | 43.51 | 44.58 | 42.35 | 43.53 | 44.6 | 42.38 | model |
| model_band_edge, model_band_edge_60hz_mode (dB) | at least -3.0 | -1.34 | -1.348 | -1.324 | -1.306 | -1.315 | -1.29 | model |
| input_range (dB) | -0.5 to 0.5 | 0.0065 | 0.0055 | 0.01 |  |  |  | extracted notch core |
| frontend_range_saturation (mV) | at least 50.0 | 68.43 | 65.81 | 73.22 |  |  |  | extracted notch core |
| mode_switch_settling (s) | at most 0.2 | 0.1 | 0.1 | 0.1 |  |  |  | extracted notch core |

The drawn notch core's own configuration (`signoff run signoff/notch_core.toml`, same run) ended
in SIGNOFF PASS: zero DRC errors, an LVS match, the planted layout slip caught, and both of its
spec items met on the extracted core.
Records outside CI (crossings, the 30-sample mismatch runs and the whole-channel offset run) are
in the design notes and the notch document. Everything that is not met or not built yet is
listed in `signoff/pending`, which the test command prints.

## Building and testing

The project needs the SKY130 kit under `PDK_ROOT` (`sky130A`), xschem, ngspice, Magic, netgen,
KLayout, Verilator 5, gnuplot, tclsh, make and `signoff`, the sign-off command of this machine. `signoff` judges every
figure against the specification's limits, and for the drawn notch core it also runs DRC, LVS and
the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

```
make                 # netlists the xschem leaves and the flat notch core into build/netlist/
make layout          # draws the notch core into build/layout/
make check           # the test command
make layout-drc      # Magic's full rules on the leaf cells, alone and abutted
make plots           # the datasheet's plots into doc/plots/, about 17 minutes
make crossings       # the blocks' shortest benches at the crossings of the ranges
make notch-mismatch  # 30 fixed-seed mismatch samples of the notch core at tt
make channel-offset  # the whole channel under a 300 mV electrode offset at tt
make converged       # the two-tone figures at a tenth of the benches' trtol, every corner, both modes
make notch-sweep     # model rejection over 49 to 51 Hz and, at 2.4 kHz, 59 to 61 Hz
make band-edge       # model response at 150 Hz and passband ripple
make ecg-record      # a synthetic ECG with 50 Hz through the model
```

`make check` runs the tests of the project's own code (`tests/run.tcl`), then `signoff run`
whole on every configuration in `signoff/`, side by side, prints `signoff/pending`, and ends
with a line `N passed, N failed`. `.ci/run` installs what the run needs and calls the same
target on a clean clone. The crossings, mismatch, offset and converged targets are records that CI does not run. Each writes
its log to `build/`, and its figures are copied into the design notes by hand. Their
configurations, `corners/crossings.toml` and `corners/records.toml`, include the channel's and
add the crossing corners or the long bench.

`make plots` runs the plot decks of `plots/plots.toml`, which includes the channel's
configuration, through `signoff sim` and redraws the committed pictures in `doc/plots/` with
gnuplot, which it installs (Debian package gnuplot-nox) when it is missing. CI does not run it,
but the tests draw the model's response plots from a known curve.

The behavioural model (`model/`, real-number SystemVerilog) is built and run in Verilator by the
model bench, `tclsh tcl/model.tcl` under `signoff`, which takes its parameters from block
simulations at the same corner. The model document describes it.

The model records (`make notch-sweep`, `band-edge`, `ecg-record`, and the response plots of
`make plots`) run the behavioural model with the parameters of the `model_params` bench of
`corners/records.toml` at each corner, and write their tables into `doc/model_records.rst`.

While designing, one bench at one corner is run with
`signoff sim signoff/rosnotch.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: fe_ota, pseudo_res, cm_detect, swing_detect, input_reset, sc_ota, tgate, clkgen, bias |
| spice/ | hand-written levels: frontend, bandpass, summer, notch_core, rosnotch |
| layout/ | Magic Tcl scripts of the drawn notch core (array, notch_core) and its leaf cells (tgate, sc_ota), and the leaf cells' full-rule DRC script |
| benches/ | ngspice decks, one for each row, and their measurement includes in benches/lib/ |
| corners/ | configurations of the records outside CI: the crossings and the whole-channel offset run |
| tcl/ | the notch's ideal transfer, unit-count search and mismatch sigma, the netlist flattener, the coupling table, and the test command |
| tests/ | tests of the project's own code, with their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the channel, and the drawn notch core), the locked limits they include, and the pending list |
| plots/ | the datasheet's plot decks and their configuration, and the gnuplot and KLayout scripts that draw the plots |
| doc/ | datasheet, block descriptions, layout, design notes and the design review table, with the generated plots in doc/plots/ |
