sense amplifier input offset by bisection on the bitline split
.include ../build/xschem/sense_amp.spice
.include ../build/xschem/out_latch.spice

.param dv=0
.param vcm={vdd-0.1}

vdd vdd 0 {vdd}

* bitlines
vbl bl_source 0 {vcm+dv/2}
vblb blb_source 0 {vcm-dv/2}
rbl bl_source bl 2k
rblb blb_source blb 2k
c_bl bl 0 40f
c_blb blb 0 40f

* sense enable and isolation through gates
vsae sae_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
viso iso_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rsae sae_source sae_in 100
riso iso_source iso_in 100
xsae_buffer sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xiso_buffer iso_in 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2

xdut bl blb iso sae out outb vdd 0 sense_amp
xlatch out outb sae q vdd 0 out_latch
xq_load0 q 0 0 vdd vdd q_load0 sky130_fd_sc_hd__inv_1
xq_load1 q 0 0 vdd vdd q_load1 sky130_fd_sc_hd__inv_1
xq_load2 q 0 0 vdd vdd q_load2 sky130_fd_sc_hd__inv_1
xq_load3 q 0 0 vdd vdd q_load3 sky130_fd_sc_hd__inv_1

.control
save out outb
setplot const
let low = -0.06
let high = 0.06
let bracket = 0

* A 10 ps step gave the offset sigma of a 2 ps step within 0.2% at tt and ss,
* in two thirds of the time.

* the bracket must hold a decision either way
alterparam dv = $&low
reset
tran 10p 1.6n
meas tran vout find v(out) at=1.5n
meas tran voutb find v(outb) at=1.5n
if voutb - vout > 0.5
  let const.bracket = const.bracket + 1
end
destroy
alterparam dv = $&high
reset
tran 10p 1.6n
meas tran vout find v(out) at=1.5n
meas tran voutb find v(outb) at=1.5n
if vout - voutb > 0.5
  let const.bracket = const.bracket + 1
end
destroy

* bisection to 0.12 mV, each step its own transient of the same sample
repeat 10
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 10p 1.6n
  meas tran vout find v(out) at=1.5n
  meas tran voutb find v(outb) at=1.5n
  if vout > voutb
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  destroy
end

let offset_mv = 1000 * (low + high) / 2
if bracket = 2
  echo "offset_mv = $&offset_mv"
else
  echo "the sense amplifier did not decide both ends of the bracket, so no offset is printed"
end
rusage all
.endc
.end
