* Smirel power-down bench: supply current, vcmfb, iref and the outputs with pd high
*
* Rows pd_supply and pd_supply_all (pd_supply_ua: at most 2 uA at tt, printed at every corner) and
* pd_vcmfb (pd_vcmfb_mv). Entered by transient from the calibrated, receiving state, as the power
* bench: slope code 4, offset DAC at its middle code 16, cal_short low, clock 100 MHz, PRBS7 at
* 2 Gb/s through the 8 dB channel (two periods, 2-129 ns), eye monitor in reset. The transmitter
* then idles at its 1.2 V common mode (the link idles), and at 130 ns pd rises (1 ns edge), the
* clock stops low after its 13th cycle (as the controller stops it with pd) and the reference source
* follows pd. An operating point with pd high would leave vcmfb floating; the transient takes every
* node from where it was.
* pd_supply_ua is the current that the receiver draws from VDD at 2.9-3.0 us, averaged. The
* reference source and its 1 MOhm (Rref) are the bench's: they hang on a supply source of their own
* (Vrsup), so neither is in the figure. pd_settle_pct compares that current with its average at
* 1.9-2.0 us: the nodes have come to rest when it is small (the offset DAC's unclamped gate chain
* still falls as 1/t at 3 us: Smirel design notes). on_supply_ma is the receiving state's current at
* 40-120 ns. The gates that bias_gen and cmfb_ota clamp, vcm_ref, vcm_s and the outputs are printed
* at 3 us; nets inside the receiver are read as v(xdut.NAME).
.include ../spice/smirel.spice
.include channel.spice
.include prbs7_tx.spice

.param tpd=130n
VDD VDD 0 {vdd}
* power-down: low while receiving, high from tpd
Vpd pd 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
* the bench's reference: 50 uA pushed into iref, off while pd is high (its owner switches it with
* pd), 1 MOhm in parallel, both on their own supply source
Vrsup vrsup 0 {vdd}
Biref vrsup iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref vrsup iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm: 13 cycles, the last falling at tpd
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n 13)
Rclk clk_src clk 50
* selected slope code 4, DAC code 16, cal_short low; the offset DAC's charge window and boost off
Vs2 slope2 0 {vdd}
Vs1 slope1 0 0
Vs0 slope0 0 0
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
Vchg chg 0 0
Vkick kick 0 0
* transmitter: PRBS7 from 2 ns for two periods, then idle at 1.2 V a side; Thevenin 50 ohm a side,
* then the channel
Xtx stxp stxn prbs7_burst t0=2n
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

* eye monitor held in reset (mon_en low), threshold code 0, mon on a node of its own
Vmonen mon_en 0 0
Vthr5 thr5 0 0
Vthr4 thr4 0 0
Vthr3 thr3 0 0
Vthr2 thr2 0 0
Vthr1 thr1 0 0
Vthr0 thr0 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn mon_en thr5 thr4
+ thr3 thr2 thr1 thr0 mon pd chg kick smirel

.save i(VDD) v(VDD) v(iref) v(outp) v(outn) v(xdut.vcmfb) v(xdut.vtail) v(xdut.vbn) v(xdut.vbdac)
+ v(xdut.ibth) v(xdut.ibstr) v(xdut.vcm_ref) v(xdut.vcm_s) v(xdut.xbias.vpg)

.control
set num_threads=1
tran 100p 3u 0 1n
meas tran i_on avg i(VDD) from=40n to=120n
meas tran i_mid avg i(VDD) from=1.9u to=2u
meas tran i_end avg i(VDD) from=2.9u to=3u
meas tran vcmfb_end find v(xdut.vcmfb) at=3u
meas tran iref_end find v(iref) at=3u
meas tran outp_end find v(outp) at=3u
meas tran outn_end find v(outn) at=3u
meas tran vdd_end find v(VDD) at=3u
meas tran vtail_end find v(xdut.vtail) at=3u
meas tran vbn_end find v(xdut.vbn) at=3u
meas tran vbdac_end find v(xdut.vbdac) at=3u
meas tran ibth_end find v(xdut.ibth) at=3u
meas tran ibstr_end find v(xdut.ibstr) at=3u
meas tran vpg_end find v(xdut.xbias.vpg) at=3u
meas tran vcmref_end find v(xdut.vcm_ref) at=3u
meas tran vcms_end find v(xdut.vcm_s) at=3u
let on_supply_ma = -i_on * 1e3
let pd_supply_ua = -i_end * 1e6
let pd_settle_pct = 100 * abs(i_end - i_mid) / abs(i_end)
let pd_vcmfb_mv = vcmfb_end * 1e3
let pd_iref_v = iref_end
let pd_out_v = min(outp_end, outn_end)
let pd_out_drop_mv = (vdd_end - pd_out_v) * 1e3
let pd_vtail_mv = vtail_end * 1e3
let pd_vbn_mv = vbn_end * 1e3
let pd_vbdac_mv = vbdac_end * 1e3
let pd_ibth_mv = ibth_end * 1e3
let pd_ibstr_v = ibstr_end
let pd_vpg_drop_mv = (vdd_end - vpg_end) * 1e3
let pd_vcm_ref_v = vcmref_end
let pd_vcm_s_v = vcms_end
echo "on_supply_ma = $&on_supply_ma"
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_settle_pct = $&pd_settle_pct"
echo "pd_vcmfb_mv = $&pd_vcmfb_mv"
echo "pd_iref_v = $&pd_iref_v"
echo "pd_out_v = $&pd_out_v"
echo "pd_out_drop_mv = $&pd_out_drop_mv"
echo "pd_vtail_mv = $&pd_vtail_mv"
echo "pd_vbn_mv = $&pd_vbn_mv"
echo "pd_vbdac_mv = $&pd_vbdac_mv"
echo "pd_ibth_mv = $&pd_ibth_mv"
echo "pd_ibstr_v = $&pd_ibstr_v"
echo "pd_vpg_drop_mv = $&pd_vpg_drop_mv"
echo "pd_vcm_ref_v = $&pd_vcm_ref_v"
echo "pd_vcm_s_v = $&pd_vcm_s_v"
.endc
.end
