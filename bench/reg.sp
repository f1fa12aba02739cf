* halver regulation at 1 mA, trim code 8
* Window: three whole event periods from 0.2 us; the run ends 1 ns after the fourth event start after 0.2 us
* (control block below), or at 1.2 us with too few events, which fails the post (--periods 3)
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 1m
.include steady.inc
.tran 100p 1.2u
.control
set num_threads=1
* run to the fourth event start: S1ON falls through 0.3 V and rises through 0.65 V, four times
stop when time > 2e-07
run
delete all
repeat 4
  stop when v(xdut.s1on) < 0.3
  resume
  delete all
  if time[length(time) - 1] > 1.199e-06
    break
  end
  stop when v(xdut.s1on) > 0.65
  resume
  delete all
  if time[length(time) - 1] > 1.199e-06
    break
  end
end
if time[length(time) - 1] < 1.199e-06
  let stop_time = time[length(time) - 1] + 1n
  stop when time > $&stop_time
  resume
  delete all
end
write bench.raw
.endc
.end
