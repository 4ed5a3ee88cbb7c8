output latch, OUT or OUTB to Q with four kit inverters on Q
.param edge=200p

* supplies, sae held high
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* out and outb as the sense amplifier's output inverters drive them, each from
* a kit inverter fed by a 200 ps source: outb resets, out sets, outb resets
.param reset_on=2n
.param set_on=6n
.param reset_again=10n
.param width=2n
vout_source out_source 0 pwl(0 {vdd} {set_on} {vdd} {set_on+edge} 0 {set_on+width} 0 {set_on+width+edge} {vdd})
vout_b_source outb_source 0 pwl(0 {vdd} {reset_on} {vdd} {reset_on+edge} 0 {reset_on+width} 0 {reset_on+width+edge} {vdd}
+ {reset_again} {vdd} {reset_again+edge} 0 {reset_again+width} 0 {reset_again+width+edge} {vdd})
xdrive_out out_source 0 0 vdd_bench vdd_bench out sky130_fd_sc_hd__inv_1
xdrive_outb outb_source 0 0 vdd_bench vdd_bench outb sky130_fd_sc_hd__inv_1

xlatch out outb vdd q vdd 0 out_latch
xload0 q 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 q 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 q 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 q 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1

.csparam set_on={set_on}
.csparam reset_again={reset_again}
.csparam half={vdd/2}

.control
set num_threads=1
save v(out) v(outb) v(q)
option trtol=1
tran 5p 13n 0 10p

meas tran out_on when v(out)=$&half rise=1 td=$&set_on
meas tran q_on when v(q)=$&half rise=1 td=$&set_on
meas tran outb_on when v(outb)=$&half rise=1 td=$&reset_again
meas tran q_off when v(q)=$&half fall=1 td=$&reset_again
let q_rise_ns = (q_on - out_on)*1e9
let q_fall_ns = (q_off - outb_on)*1e9
let out_to_q_ns = q_rise_ns
if q_fall_ns gt q_rise_ns
  let out_to_q_ns = q_fall_ns
end
print q_rise_ns q_fall_ns out_to_q_ns
rusage all
.endc
.end
