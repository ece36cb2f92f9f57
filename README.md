# rosnotch

rosnotch is a single-lead ECG analog front end for SKY130 with 1.8 V devices. A capacitively
coupled fully differential amplifier gives 40 dB of gain and a 0.5 Hz high-pass. A
switched-capacitor notch centred at one fortieth of the clock follows it: a multiple-feedback
band-pass whose output a switched-capacitor summing stage subtracts from the amplifier output.
The summing stage samples the amplifier output on the same phi1 edge as the band-pass, so the
notch zeros sit on the unit circle, placed by capacitor ratios and the clock alone. With the
2 kHz clock the notch is at 50 Hz. A constant-gm bias and a non-overlapping clock generator
complete the channel. There is no trim input and no reference pin.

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
| inp, inn | input | electrodes, AC coupled on chip |
| clk | input | 2 kHz, 50 % duty, CMOS levels |
| outp, outn | output | notch output, differential about vcm, held between clock updates |

## Results

The figures below are those of the `.ci/run` on a clean clone of the commit before this table,
with an empty HOME (build/signoff/rosnotch/spec/values.csv; 149 passed, 0 failed, 19 min 36 s).
Rows are named as in `signoff/rosnotch.toml`, in that row's unit. Every channel bench simulates
the notch core as extracted from its layout, and every other block as its schematic (xschem
leaves, SPICE levels, junction areas and estimated wire loads), so signoff reports them as met
on the schematic. The op-amp loop and saturation rows run on the schematic op-amp alone. The
noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. No
figure comes from the behavioural model, which is not built yet, so model_agreement is open.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_10hz | 40.38 | 40.38 | 40.38 |
| rejection_50hz | 44.09 | 44.69 | 43.11 |
| gain_10hz_tt | 40.38 |  |  |
| rejection_50hz_tt | 44.09 |  |  |
| supply_current | 12.1 |  |  |
| noise_irn | 12.66 | 12.82 | 13.27 |
| cmrr_50hz | 74.45 to 96.32 (30 samples) |  |  |
| offset_gain | 0.0001 | 0 | 0.0001 |
| frontend_pm | 90.65 | 90.71 | 90.62 |
| frontend_cm_pm | 50.09 | 53.27 | 47.93 |
| bandpass_pm | 85.62 | 86.17 | 84.92 |
| bandpass_cm_pm | 55.22 | 57.29 | 52.97 |
| summer_pm | 88.35 | 88.24 | 88.48 |
| summer_cm_pm | 69.13 | 67.99 | 70.27 |
| bias_startup | 0.2517 | 0.1986 | 0.3318 |
| rejection_50hz_stretch | 44.09 | 44.69 | 43.11 |
| noise_irn_stretch | 12.66 | 12.82 | 13.27 |
| notch_core_rejection | 44.32 |  |  |
| notch_core_mismatch | 43.19 to 45.98 (8 samples) |  |  |
| notch_core_gain | -0.1139 |  |  |
| bandpass_saturation | 169.1 | 164 | 169.3 |
| summer_saturation | 169.1 | 164 | 169.3 |
| clock_nonoverlap | 260 | 442 | 183 |
| clock_current | 0.009198 | 0.008079 | 0.01209 |
| band_edge_150hz | -1.333 |  |  |
| frontend_settling | 0.000526 | 0.02725 | 2.446e-05 |
| frontend_highpass | 0.4899 | 0.356 | 0.7232 |
| frontend_saturation | 139.4 | 108.6 | 150.6 |
| frontend_mains_lf_loss | -0.217 | -0.1112 | -0.353 |
| frontend_input_recovery | 0.03948 | 0.05712 | 0.02682 |
| frontend_reset_window | 56.21 | 45.59 | 70.76 |
| frontend_reset_window_mismatch | 37.71 to 62.76 (30 samples) |  |  |
| frontend_overload_recovery | 0 | 0.2 | 0 |
| frontend_mains_common_mode | 0.0187 | 0.018 | 0.0056 |

The drawn notch core's own configuration (`signoff run signoff/notch_core.toml`, same run) ends
in SIGNOFF PASS: zero DRC errors, an LVS match, the planted layout slip caught, and the
extracted core alone at 45.96, 45.56 and 44.94 dB of 50 Hz rejection at tt, ss_cold and ff_hot
against 30 dB.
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
make notch-sweep     # model rejection over 49 to 51 Hz and, at 2.4 kHz, 59 to 61 Hz
make band-edge       # model response at 150 Hz and passband ripple
make ecg-record      # a synthetic ECG with 50 Hz through the model
```

`make check` runs the tests of the project's own code (`tests/run.tcl`), then `signoff run`
whole on every configuration in `signoff/`, side by side, prints `signoff/pending`, and ends
with a line `N passed, N failed`. `.ci/run` installs what the run needs and calls the same
target on a clean clone. The last three targets are records that CI does not run. Each writes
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
| xschem/ | leaf cells: fe_ota, pseudo_res, cm_detect, input_reset, sc_ota, tgate, clkgen, bias |
| spice/ | hand-written levels: frontend, bandpass, summer, notch_core, rosnotch |
| layout/ | Magic Tcl scripts of the drawn notch core (array, notch_core) and its leaf cells (tgate, sc_ota), and the leaf cells' full-rule DRC script |
| benches/ | ngspice decks, one for each row, and their measurement includes in benches/lib/ |
| corners/ | configurations of the records outside CI: the crossings and the whole-channel offset run |
| tcl/ | the notch's ideal transfer, unit-count search and mismatch sigma, the netlist flattener, the coupling table, and the test command |
| tests/ | tests of the project's own code, with their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the channel, and the drawn notch core), the locked limits they include, and the pending list |
| plots/ | the datasheet's plot decks and their configuration, and the gnuplot and KLayout scripts that draw the plots |
| doc/ | datasheet, block descriptions, layout, design notes and the design review table, with the generated plots in doc/plots/ |
