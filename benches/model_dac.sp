* Smirel model fixture: the offset DAC's output current by code, eight slope codes, one sample
*
* For the model's DAC mismatch (make model-offset, run with --samples). Whole top, DC operating
* points, comparator in reset, inputs at their common mode. At each slope code: the outputs
* released at DAC code 16 give the output common mode vcm; outp and outn are then both held at vcm
* by sources through 1 mOhm, and the differential current of the two sources (uA) is read at DAC
* codes 0, 1, 2, 4, 8, 15, 31 and 16 (cal_short low), then at code 16 with cal_short high (the
* half-step unit into outn). The stage's share of that current does not change with the DAC
* code, so code differences are the DAC's alone. Port currents only, nothing inside offset_dac.
.include ../spice/smirel.spice

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock held low (comparator in reset), through 50 ohm
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code, DAC code and cal_short: DC values set by alter in the loop (logic 0 / VDD)
Vs2 slope2 0 0
Vs1 slope1 0 0
Vs0 slope0 0 0
Vd4 dac4 0 0
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* transmitter idle: Thevenin 50 ohm a side at its 1.2 V common mode
Vtxp txp 0 1.2
Vtxn txn 0 1.2
Rtxp txp inp 50
Rtxn txn inn 50
* output holding sources: 1 TOhm (released) or 1 mOhm (held), set by alter
Vhp hp 0 0
Vhn hn 0 0
Rhp hp outp 1e12
Rhn hn outn 1e12

* eye monitor held in reset (mon_en low), threshold code 0, mon on a node of its own
Vmonen mon_en 0 0
Vthr5 thr5 0 0
Vthr4 thr4 0 0
Vthr3 thr3 0 0
Vthr2 thr2 0 0
Vthr1 thr1 0 0
Vthr0 thr0 0 0
* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn mon_en thr5 thr4
+ thr3 thr2 thr1 thr0 mon pd chg kick smirel

.control
set num_threads=1
op
let vx = v(vdd)
set vddv = "$&vx"
setplot const
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  let s2 = b2*$vddv
  let s1 = b1*$vddv
  let s0 = b0*$vddv
  alter vs2 = $&s2
  alter vs1 = $&s1
  alter vs0 = $&s0
  * released, DAC 16, cal_short low: the output common mode
  alter rhp = 1e12
  alter rhn = 1e12
  alter vcal = 0
  alter vd4 = $vddv
  alter vd3 = 0
  alter vd2 = 0
  alter vd1 = 0
  alter vd0 = 0
  op
  let vx = (v(outp) + v(outn))/2
  set vcm = "$&vx"
  echo "vcm_c$&k = $vcm"
  * both outputs held at vcm
  alter vhp = $vcm
  alter vhn = $vcm
  alter rhp = 1e-3
  alter rhn = 1e-3
  foreach code 0 1 2 4 8 15 31 16
    setplot const
    let d = $code
    let v4 = floor(d/16)*$vddv
    let v3 = (floor(d/8) - 2*floor(d/16))*$vddv
    let v2 = (floor(d/4) - 2*floor(d/8))*$vddv
    let v1 = (floor(d/2) - 2*floor(d/4))*$vddv
    let v0 = (d - 2*floor(d/2))*$vddv
    alter vd4 = $&v4
    alter vd3 = $&v3
    alter vd2 = $&v2
    alter vd1 = $&v1
    alter vd0 = $&v0
    op
    let vx = 1e6*(i(vhp) - i(vhn))
    set idac = "$&vx"
    echo "idac_ua_c{$&k}_d$code = $idac"
  end
  * code 16 (set last), cal_short high
  alter vcal = $vddv
  op
  let vx = 1e6*(i(vhp) - i(vhn))
  set idac = "$&vx"
  echo "idac_ua_c{$&k}_d16h = $idac"
  setplot const
  let k = k + 1
end
echo "model_dac_done = 1"
.endc
.end
