* halver input current with no load
* Window: three whole event periods (2.1 us each at tt) from the first event start; the run ends in the
* fourth event start, 1 ns after it (control block below), or at 10 us with too few events, which fails the post
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 0
.include steady.inc
.tran 100p 10u
.control
set num_threads=1
* run to the fourth event start: S1ON falls through 0.3 V and rises through 0.65 V, four times
stop when time > 1e-12
run
delete all
repeat 4
  stop when v(xdut.s1on) < 0.3
  resume
  delete all
  if time[length(time) - 1] > 9.999e-06
    break
  end
  stop when v(xdut.s1on) > 0.65
  resume
  delete all
  if time[length(time) - 1] > 9.999e-06
    break
  end
end
if time[length(time) - 1] < 9.999e-06
  let stop_time = time[length(time) - 1] + 1n
  stop when time > $&stop_time
  resume
  delete all
end
write bench.raw
.endc
.end
