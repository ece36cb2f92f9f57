clock generator driving four phase lines
* fclk is raised to 2400 for the 60 Hz mode
.param fclk=2000
vsupply vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} {0.5/fclk} 20n 20n {0.5/fclk - 20n} {1/fclk})
rclock source clk 1k
xclock vdd 0 clk phi1 phi1b phi2 phi2b clkgen

* switch gates of the notch core
cphi1 phi1 0 0.2p
cphi1b phi1b 0 0.2p
cphi2 phi2 0 0.2p
cphi2b phi2b 0 0.2p

.control
save vdd phi1 phi1b phi2 phi2b vsupply#branch
tran 10n 1.6m

let nonoverlap_from = 1m
.include lib/nonoverlap.sp
echo "nonoverlap_ns = $&nonoverlap_ns"

meas tran supply_avg avg vsupply#branch from=1m to=1.5m
let clk_idd_ua = -1e6*supply_avg
echo "clk_idd_ua = $&clk_idd_ua"
.endc
.end
