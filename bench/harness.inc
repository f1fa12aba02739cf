* Bench harness: pins through their source impedances, the kit load capacitor and the load

* Clock, 100 MHz, 100 ps edges through 50 Ohm
VCLK clk_source 0 pulse(0 {vio} 2n 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* Reference and trim code 8 (1000), each through 1 kOhm
VREFP vref_source 0 {vref}
RREF vref_source vref 1k
VTRIM3 trim3_source 0 {vio}
RTRIM3 trim3_source trim3 1k
RTRIM2 trim2 0 1k
RTRIM1 trim1 0 1k
RTRIM0 trim0 0 1k

XDUT vin vout 0 clk en vref trim3 trim2 trim1 trim0 halver

* Load: 1 nF kit capacitor and a current sink metered by VLOAD
XCLOAD vout 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707
VLOAD vout load 0
