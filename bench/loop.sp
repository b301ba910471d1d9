* rhotick loop bench: the whole IP on transistors from power-up
* A real power-up: the supply, Iref and Vref ramp from zero in 2 us (bench/fixture.sp, up=0) with every node
* at 0 V and no .ic (a .ic set while the supply is at 0 V does not hold once it ramps). vctl_start_v, vctl at
* 3 us, shows where the loop starts from once the bias is up. The measurement code (measure/) prints
* freq_mhz, lock_error_pct, lock_us and idd_ua from clk.txt, the last 4 periods read only from a settled window.
* The record, 16 us, is sized at slow, the slowest corner to settle. The converter bypasses its gate-line
* filters for the first microseconds (circuit/fvc.sp), so the bias settles with the supply and the tail left
* is the loop's own, with a kick of about 0.2% at the bypass's release that settles within about 4 us
* (doc/notes.md, "The power-up tail").
* iref_room_v: vdd at the pin less the iref pin's voltage over the last microsecond, the compliance left to an
* SoC's current source (DR-30).
.csparam tstop = 16u
.csparam tavg = 15u
.param tramp=2u up=0 ripple_pp=0 tripple=1
.include circuit/rhotick.sp
.include bench/fixture.sp
.control
save v(clk) i(vsup) v(xdut.vctl) v(vdd) v(iref)
tran 0.25n $&tstop 0 0.25n
meas tran vctl_start_v find v(xdut.vctl) at=3u
let vpin = -1
let vir = -1
meas tran vpin avg v(vdd) from=$&tavg to=$&tstop
meas tran vir avg v(iref) from=$&tavg to=$&tstop
if vpin > 0.9 & vir > 0.1
  let iref_room_v = vpin - vir
  echo "iref_pin_v = $&vir"
  echo "iref_room_v = $&iref_room_v"
else
  echo "error: the iref pin or the supply pin not found"
end
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) i(vsup)
wrdata vctl.txt v(xdut.vctl)
.endc
.end
