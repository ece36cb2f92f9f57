source [file join [file dirname $here] tcl results_table.tcl]
set cases [file join $here cases results]

set values [results::read_values $cases/values.csv]
set rows [results::read_rows [list $cases/rows.toml]]
set table [results::table $values $rows md]
check results_corners {[string match "*| gain_10hz (dB) | 39.0 to 41.0 | 40.38 | 40.5 | 39.9 |  |  |  | extracted notch core |*" $table]} $table
check results_samples_range {[string match "*| 74.25 to 96.5 (3 samples) |*" $table]} $table
check results_model_source {[string match "*| model_rejection (dB) | at least 30.0 | 43.74 |  |  |  |  |  | model |*" $table]}
check results_stretch_no_figure {[string match "*| noise_irn_stretch (uVrms) | at most 15.0, stretch | no figure |*" $table]}
check results_bench_table_skipped {[llength $rows] == 4} [llength $rows]

# the range is the same whichever order the samples come in
set reversed [results::read_values $cases/values.csv]
dict set reversed cmrr_50hz samples [lreverse [dict get $reversed cmrr_50hz samples]]
check results_samples_either_order {[results::cells $reversed cmrr_50hz] eq [results::cells $values cmrr_50hz]}

set rst [results::table $values $rows rst]
check results_rst_rule {[regexp {^=+ =+} $rst] && [string match "*gain_10hz (dB)*" $rst]}
check results_garbled_fails {[catch {results::read_values $cases/garbled.csv}]}
check results_header_fails {[catch {results::read_values $cases/header.csv}]}
check results_missing_fails {[catch {results::read_values $cases/none.csv}]}
check results_format_fails {[catch {results::table $values $rows html}]}

# the 60 Hz mode: a row at the 2.4 kHz clock stands in the 60 Hz columns beside its 50 Hz row
set values60 [results::read_values $cases/values60.csv]
set rows60 [results::read_rows [list $cases/rows60.toml]]
set table60 [results::table $values60 $rows60 md]
check results_sixty_beside {[string match "*| rejection_50hz, rejection_60hz (dB) | at least 30.0 | 43.7 | 45.1 | 43.1 | 41.2 | 42.5 | 40.9 | extracted notch core |*" $table60]} $table60
check results_sixty_model_beside {[string match "*| model_gain, model_gain_60hz_mode (dB) | 39.0 to 41.0 | 40.32 |  |  | 40.36 |  |  | model |*" $table60]} $table60
check results_sixty_alone {[string match "*| mode_switch_settling (s) | at most 0.2 | 0.1 |  |  |  |  |  | extracted notch core |*" $table60]} $table60
check results_sixty_one_line {[llength [lsearch -all [split $table60 \n] "*rejection_60hz*"]] == 1} $table60
check results_other_clock_fails {[catch {results::read_values $cases/clock.csv}]}
check results_sixty_other_bench {[string match "*| gain_10hz, gain_10hz_60hz_mode (dB) | 39.0 to 41.0 | 40.38 |  |  | 40.41 |  |  | extracted notch core |*" $table60]} $table60
