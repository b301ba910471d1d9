div2 bench: toggle divider from a 4 MHz clock, duty of ck and clk, supply current
* Supply through 0.5 ohm and 1 nH, ramped over 1 us (the flip-flop starts from the ramp, no
* operating point). The loads of ck, ckb and clk sit on their own supply, so idd is the divider's.
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd1 0.5
Lsup vdd1 vdd 1n
Vld vld_s 0 PWL(0 0 1u {vdd})
Rld vld_s vld1 0.5
Lld vld1 vld 1n
* 4 MHz clock with 1 ns edges through 1 k, starting after the ramp.
Vck ck4s 0 PULSE(0 {vdd} 1.5u 1n 1n 124n 250n)
Rck ck4s ck4 1k
Xdut vdd 0 ck4 ck ckb clk div2
* ck and ckb: a pulse-generator input (an inverter) plus wire, about 30 fF each.
Xlck nlck ck vld 0 sg13g2_inv_1
XCck ck 0 cparasitic c=27f
Xlckb nlckb ckb vld 0 sg13g2_inv_1
XCckb ckb 0 cparasitic c=27f
* clk: the SoC's buffer input plus 50 fF.
Xlclk nlclk clk vld 0 sg13g2_buf_1
XCclk clk 0 cparasitic c=50f
.control
save v(ck) v(clk) v(vdd) i(Vsup)
tran 0.2n 10u 0 1n
meas tran vddv avg v(vdd) from=4u to=9u
let half = vddv/2
* ten ck periods from the second rising edge after 4 us
meas tran t0 when v(ck)=$&half rise=5
meas tran t10 when v(ck)=$&half rise=15
let hsum = 0
let csum = 0
let k = 5
while k < 15
  meas tran tr when v(ck)=$&half rise=$&k
  meas tran tf when v(ck)=$&half fall=$&k
  meas tran tcr when v(clk)=$&half rise=$&k
  meas tran tcf when v(clk)=$&half fall=$&k
  let dh = tf - tr
  let dc = tcf - tcr
  if dh < 0
    let dh = dh + 500e-9
  end
  if dc < 0
    let dc = dc + 500e-9
  end
  let hsum = hsum + dh
  let csum = csum + dc
  let k = k + 1
end
let span = t10 - t0
if span > 4.9e-6
  if span < 5.1e-6
    let duty_pct = 100*hsum/span
    let duty_clk_pct = 100*csum/span
    echo "duty_pct = $&duty_pct"
    echo "duty_clk_pct = $&duty_clk_pct"
    meas tran iavg avg i(Vsup) from=t0 to=t10
    let idd_ua = -1e6*iavg
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
