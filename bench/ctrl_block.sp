* halver_ctrl on kit cells at VOUT: arming, decisions and disable
VOUT vout 0 1.3
VCLK clkd 0 pulse(0 {vio} 5n 100p 100p 4.9n 10n)
RCLK clkd clk 50
VEN end 0 pwl(0 0 20n 0 20.1n {vio} 300n {vio} 300.1n 0)
REN end en 1k
VRDY ready 0 pwl(0 0 40n 0 40.1n 1.3)
* low: below target for a while, then above
VLOW low 0 pwl(0 1.3 200n 1.3 200.1n 0 240n 0 240.1n 1.3)
XCTRL vout 0 clk en ready low fire done run halver_ctrl
CF fire 0 10f
CD done 0 10f
.tran 50p 400n
.control
set num_threads=1
save clk en fire done
run
meas tran t_armed when v(fire)=0.65 rise=1
meas tran t_done when v(done)=0.65 rise=1
meas tran t_off when v(fire)=0.65 fall=last
echo "armed_ns = $&t_armed"
.endc
.end
