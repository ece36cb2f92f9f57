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

Every figure below comes from the schematic: xschem leaves netlisted by `make`, the SPICE
levels in `spice/`, junction areas and estimated wire loads. The figures are those of the
`signoff run` that `make check` made on a clean clone of the commit that added this table
(build/signoff/rosnotch/spec/table.md), except the settling figures at ss_cold and ff_hot,
which come from `signoff sim` on the same commit because the row is held at tt. The gmin
comparison below was run by hand.
None comes from an extracted layout or from the model, since neither exists yet. The noise
figure is an estimate from `.noise`, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 10 Hz | 39 to 41 dB | 40.40 | 40.40 | 40.39 | twotone |
| Rejection at 50 Hz | at least 30 dB (stretch 40) | 53.4 | 54.6 | 53.1 | twotone |
| Supply current | at most 20 uA at tt | 10.1 | | | twotone |
| Input-referred noise, 0.5 to 150 Hz (estimate) | at most 25 uVrms (stretch 15) | 13.0 | 13.2 | 13.0 | noise |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 70 dB | 74.06 | | | cmrr |
| Gain shift with 300 mV electrode offset | at most 1 dB | 0 | 0 | 0 | offset |
| Front-end phase margin, differential, worse switch state | at least 60 deg | 90.7 | 90.8 | 90.7 | frontend_loop |
| Front-end phase margin, common mode, worse switch state | at least 45 deg | 53.2 | 56.4 | 51.1 | frontend_loop |
| Band-pass op-amp phase margin, worse phase | at least 60 deg | 85.8 | 86.3 | 85.1 | bandpass_loop |
| Band-pass op-amp common-mode margin, worse phase | at least 45 deg | 56.0 | 57.9 | 53.9 | bandpass_loop |
| Summer op-amp phase margin, worse phase | at least 60 deg | 88.4 | 88.3 | 88.6 | summer_loop |
| Summer op-amp common-mode margin, worse phase | at least 45 deg | 69.4 | 68.3 | 70.5 | summer_loop |
| Bias current 1 ms after release | at least 0.1 uA | 0.252 | 0.198 | 0.332 | startup |
| Model against transistors, rejection | within 3 dB at tt | not built | | | model |

Rows of the project's own:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Front-end high-pass corner | 0.05 to 2 Hz | 0.496 | 0.368 | 0.722 | frontend_loop |
| Front-end saturation margin | at least 50 mV | 126 | 102 | 135 | frontend_loop |
| Band-pass op-amp saturation margin | at least 50 mV | 169 | 164 | 169 | bandpass_loop |
| Summer op-amp saturation margin | at least 50 mV | 169 | 164 | 169 | summer_loop |
| Loss of the 2 Hz gain with a 2 mV 50 Hz tone (negative: the gain rises) | within 0.5 dB | -0.23 | -0.15 | -0.30 | lf_gain |
| Input common-mode recovery after an electrode step | at most 200 s | 158 | 390 (unmet) | 9.9 | cm_step |
| Clock non-overlap | at least 100 ns | 260 | 442 | 183 | clkgen |
| Clock generator current | at most 0.5 uA | 0.009 | 0.008 | 0.012 | clkgen |
| Channel at 150 Hz against 10 Hz | at least -3 dB, tt | -1.37 | | | bandedge |
| Front-end settling at the end of phi1 | at most 0.05 %, tt | 0.0035 | 0.089 (not held) | 0.0002 | settle |
| Notch core rejection at 50 Hz | at least 40 dB, tt | 53.6 | | | notch |
| Notch core gain at 10 Hz | within 0.2 dB, tt | -0.071 | | | notch |

The whole-channel two-tone run takes 234 s on one core at tt (with two other runs beside it).
With gmin lowered from the configured 1e-15 S to 1e-16 S, the tt rejection moved from 53.553 dB
to 53.506 dB and the gain from 40.3988 dB to 40.3993 dB (twotone), and the high-pass corner from
0.4963 Hz to 0.5012 Hz (frontend_loop). Those runs were made by hand before the front end's own
load went from 12 to 30 units, which moved the tt rejection from 53.55 dB to 53.38 dB. A failed operating point stops every run, because the
configuration switches off ngspice's transient fallback. Everything that is not met or
not built yet is listed in `signoff/pending`, which the test command prints.

## Building and testing

The project needs the SKY130 kit under `PDK_ROOT` (`sky130A`), xschem, ngspice, Magic, netgen,
KLayout, tclsh, make and `signoff`, the sign-off command of this machine. `signoff` judges every
figure against the specification's limits, and for the drawn notch core it also runs DRC, LVS and
the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

```
make                 # netlists the xschem leaves and the flat notch core into build/netlist/
make layout          # draws the notch core into build/layout/
make check           # the test command
make layout-drc      # Magic's full rules on the leaf cells, alone and abutted
make crossings       # the blocks' shortest benches at the crossings of the ranges
make notch-mismatch  # 30 fixed-seed mismatch samples of the notch core at tt
make channel-offset  # the whole channel under a 300 mV electrode offset at tt
```

`make check` runs the tests of the project's own code (`tests/run.tcl`), then `signoff run`
whole on every configuration in `signoff/`, side by side, prints `signoff/pending`, and ends
with a line `N passed, N failed`. `.ci/run` installs what the run needs and calls the same
target on a clean clone. The last three targets are records that CI does not run. Each writes
its log to `build/`, and its figures are copied into the design notes by hand. Their
configurations, `corners/crossings.toml` and `corners/records.toml`, include the channel's and
add the crossing corners or the long bench.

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
| doc/ | block descriptions, layout, design notes and the design review table |
