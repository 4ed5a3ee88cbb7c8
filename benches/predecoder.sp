predecoder, latched address to the predecoded lines with four wordline drivers on each line
.include ../build/xschem/wl_driver.spice

.param edge=200p
.param t0=3n
.param step=2n

* supplies
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* addresses 0 1 2 3 0 2 1 3 2 0 3 1 0, every ordered pair once
va0 a0_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+step} {vdd} {t0+step+edge} 0
+ {t0+2*step} 0 {t0+2*step+edge} {vdd} {t0+3*step} {vdd} {t0+3*step+edge} 0
+ {t0+5*step} 0 {t0+5*step+edge} {vdd} {t0+7*step} {vdd} {t0+7*step+edge} 0
+ {t0+9*step} 0 {t0+9*step+edge} {vdd} {t0+11*step} {vdd} {t0+11*step+edge} 0)
va1 a1_source 0 pwl(0 0 {t0+step} 0 {t0+step+edge} {vdd} {t0+3*step} {vdd} {t0+3*step+edge} 0
+ {t0+4*step} 0 {t0+4*step+edge} {vdd} {t0+5*step} {vdd} {t0+5*step+edge} 0
+ {t0+6*step} 0 {t0+6*step+edge} {vdd} {t0+8*step} {vdd} {t0+8*step+edge} 0
+ {t0+9*step} 0 {t0+9*step+edge} {vdd} {t0+10*step} {vdd} {t0+10*step+edge} 0)
xdrive_a0 a0_source 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_source 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
xlatch_a0 a0 vdd 0 0 vdd vdd a0_latched sky130_fd_sc_hd__dlxtp_1
xlatch_a1 a1 vdd 0 0 vdd vdd a1_latched sky130_fd_sc_hd__dlxtp_1

xpredecoder a0_latched a1_latched p0 p1 p2 p3 vdd 0 predecoder

* load of each line
* The pa inputs of four drivers, one of them on a selected pb line, with PHI2
* low as it is while the address moves, and the line's wire estimate.
.subckt line_load line vdd vss
xselected line vdd vss row0 vdd vss wl_driver
xidle1 line vss vss row1 vdd vss wl_driver
xidle2 line vss vss row2 vdd vss wl_driver
xidle3 line vss vss row3 vdd vss wl_driver
c_wire line vss 9f
.ends line_load
xload0 p0 vdd 0 line_load
xload1 p1 vdd 0 line_load
xload2 p2 vdd 0 line_load
xload3 p3 vdd 0 line_load

.csparam t0={t0}
.csparam step={step}
.csparam half={vdd/2}

.control
set num_threads=1
save v(a0_latched) v(a1_latched) v(p0) v(p1) v(p2) v(p3)
option trtol=1
let stop = t0 + 12*step
tran 5p $&stop 0 10p

compose a0_bits values 0 1 0 1 0 0 1 1 0 0 1 1 0
compose a1_bits values 0 0 1 1 0 1 0 1 1 0 1 0 0
compose line_a0 values 0 1 0 1
compose line_a1 values 0 0 1 1

* From the latch output that the line waits for, the later of two for a line
* that rises and the earlier for one that falls, to each line that moves. A
* line that ends a step on the wrong side of half swing is charged the whole step.
let worst = 0
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11
  let start = t0 + $cycle*step
  let finish = start + step - 10p
  let next = $cycle + 1
  let old_a0 = a0_bits[$cycle]
  let old_a1 = a1_bits[$cycle]
  let new_a0 = a0_bits[$&next]
  let new_a1 = a1_bits[$&next]
  let first_on = finish
  let last_on = start
  if new_a0 ne old_a0
    meas tran a0_on when v(a0_latched)=$&half cross=1 td=$&start
    let first_on = a0_on
    let last_on = a0_on
  end
  if new_a1 ne old_a1
    meas tran a1_on when v(a1_latched)=$&half cross=1 td=$&start
    if a1_on lt first_on
      let first_on = a1_on
    end
    if a1_on gt last_on
      let last_on = a1_on
    end
  end
  foreach line 0 1 2 3
    let was = (old_a0 eq line_a0[$line]) * (old_a1 eq line_a1[$line])
    let will = (new_a0 eq line_a0[$line]) * (new_a1 eq line_a1[$line])
    if was ne will
      meas tran level find v(p$line) at=$&finish
      let delay = step
      if (level gt half) eq will
        meas tran line_on when v(p$line)=$&half cross=1 td=$&start
        let delay = line_on - first_on
        if will
          let delay = line_on - last_on
        end
      end
      if delay gt worst
        let worst = delay
      end
    end
  end
end
let delay_ns = worst*1e9

print delay_ns
rusage all
.endc
.end
