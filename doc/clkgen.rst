Clock generator
===============

The clock generator is a cross-coupled pair of NOR gates, one for each phase. Each NOR output passes
through two starved inverters (W/L = 0.42/8 for both devices), each loading a 12 um x 12 um MIM
capacitor of about 0.29 pF, and the delayed output is fed back to the other gate. The non-overlap is the
delay of one such chain plus one NOR gate. A weak inverter (L = 2 um) squares the slow ramp at the end of
the chain, so that its crowbar current stays small. Each phase and its complement come from the same
squared node: the complement through two inverters, the phase through an always-on pass gate and one
inverter, so that the two paths have about the same delay. The output inverters (nfet 2/0.15, pfet 4/0.35)
drive 0.2 pF per line.

The inverters, which hold no stack, use pfet_01v8 at L = 0.35 um. The NOR pull-up stacks use
pfet_01v8_lvt at L = 1 um. The average current is 8 to 12 nA over the three corners.

The non-overlap is measured with each line counted as on while its phase is above vdd/2 or its complement
below it, since a transmission gate conducts in either case. This reads lower than phi1 against phi2
alone whenever a complement lags its phase.

Results of the clkgen bench on the schematic (`signoff sim signoff/rosnotch.toml clkgen --corner C`):

========================  ===============  ================
Corner                    nonoverlap_ns    clk_idd_ua
========================  ===============  ================
tt                        260              0.0092
ss_cold                   442              0.0081
ff_hot                    183              0.0121
ff_hot at 0 C             158              0.0103
ss_cold at 70 C           459              0.0085
========================  ===============  ================

Channel benches
---------------

The settling bench compares the front end that drives the notch core with an unloaded twin fed from
the same electrodes, so that the difference of the two outputs holds the sampling kick alone and not the
slope of the signal. The kick starts where the on-envelope of phi1 and phi1b rises through 10 % of vdd.
Its time constant is the time it takes to fall to 1/e of its peak, and the error is the kick's
exp(-t/tau) at the instant the first of the two switch devices starts to open (both-on envelope
falling through 90 % of vdd). A level that the output holds through phi1 but not through phi2 is
common to both notch paths and is not counted.

The two-tone and band-edge transients run 0.1 ms past the end of their quadrature window.