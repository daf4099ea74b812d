* ----------------------------------------------------------------------------------------------
* blk_latch: latch, its clock gate and the SR latch
* ----------------------------------------------------------------------------------------------
* Schematic only (--schematic): the latch alone is instantiated besides the core.
* supplies
.param tclk=2n
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
VPDA PD_A 0 0
VCAL CAL 0 0
VW1 W1 0 {vdd-0.2}
VW2 W2 0 {vdd-0.2}

* clock and enable
* CLKEN moves at 10, 30 and 40 ns, with CLK low; 30-40 ns is the stretch with CLK running.
VCLK CLK 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n {tclk})
VEN CLKEN 0 pwl(0 0 10n 0 10.03n {vdd} 30n {vdd} 30.03n 0 40n 0 40.03n {vdd})

* patterns
* SQ: -1/+1 alternating each cycle, moving 1 ns before each CLK rise.
* WA up to 39.5 ns, WB up to 59.5 ns; RMP: 0.6 -> -0.6 mV (40-160 ns) and back (160-280 ns),
* 0.02 mV a cycle.
VSQ SQ 0 pulse(1 -1 1.5n 50p 50p 1.95n {2*tclk})
VWA WA 0 pwl(0 1 39.5n 1 39.55n 0)
VWB WB 0 pwl(0 1 59.5n 1 59.55n 0)
VRMP RMP 0 pwl(0 0.6m 40n 0.6m 160n -0.6m 280n 0.6m)

* slicer: 200 ohm sources, bias, preamp, latch, SR latch
* +-10 mV alternating, then the ramp.
BVD VD 0 v = 10m*v(SQ)*v(WA) + v(RMP)*(1-v(WA))
EP INPS 0 vol = 'vcm + v(VD)/2'
EN INNS 0 vol = 'vcm - v(VD)/2'
RSP INPS INP 200
RSN INNS INN 200
Xbias VDD VSS IBIAS PD_A VBN VREST VLOR papcal_bias
Xcore VDD VSS INP INN CAL CLK CLKEN VBN W1 W2 SP SN CLKL papcal_core
Xsr VDD VSS SP SN DOUT DOUTB papcal_srlatch
* pump and wire on SP/SN (2 + 2 fF), pump on CLKL (5 fF)
CSP SP 0 4f
CSN SN 0 4f
CCK CLKL 0 5f
CLP DOUT 0 10f
CLN DOUTB 0 10f
BDEC DEC 0 v = max(v(SP), v(SN))
BKC KCM 0 v = (v(xcore.OUTP) + v(xcore.OUTN))/2
BKD KDM 0 v = v(xcore.OUTP) - v(xcore.OUTN)

* latch alone, ideal inputs at the preamp's output common mode
* +-20 mV at the latch input, +-0.1 mV, then a servo on its offset from 60 ns: 1 mV a cycle,
* 0.05 mV a cycle from 140 ns, the average of 200-280 ns. SP2/SN2: core wire and pump, 4 fF.
Xpcm VDD VSS VCM2 VCM2 CAL VBN CMP CMN W1 W2 papcal_preamp
VCM2 VCM2 0 {vcm}
VIS IS 0 pwl(0 0.5u 140n 0.5u 140.1n 25n)
BSV DIS 0 i = (1-v(WB))*v(IS)*(v(DOUT2)-v(DOUTB2))/{vdd}
CSV DIS 0 1p
RSV DIS 0 1T
BDI DI 0 v = v(SQ)*(20m*v(WA) + 0.1m*(v(WB)-v(WA))) + v(DIS)*(1-v(WB))
BIA INA2 0 v = (v(CMP)+v(CMN))/2 - v(DI)/2
BIB INB2 0 v = (v(CMP)+v(CMN))/2 + v(DI)/2
Xsa2 VDDI VSS INA2 INB2 CLK CLKEN CLKL2 SP2 SN2 papcal_strongarm
Xsr2 VDDI VSS SP2 SN2 DOUT2 DOUTB2 papcal_srlatch
CSP2 SP2 0 4f
CSN2 SN2 0 4f
CCK2 CLKL2 0 5f
CLP2 DOUT2 0 10f
CLN2 DOUTB2 0 10f
BDEC2 DEC2 0 v = max(v(SP2), v(SN2))

VHALF VHALF 0 {vdd/2}
.save v(CLK) v(CLKL) v(CLKL2) v(DOUT) v(SP) v(SN) v(SP2) v(SN2) v(DEC2) v(SQ) v(VHALF) v(CMP) v(CMN)
+ v(DEC) v(KCM) v(KDM) v(DIS) v(DOUT2) i(VDDI)
.control
tran 20p 280n
let vh = v(VHALF)[0]
let vdd = 2*vh
meas tran cmv avg v(CMP) from=5n to=9n
let cm_mv = 1e3*cmv
echo "cm_mv = $&cm_mv"

* clock gate, latch delay, slicer delay: cycles 1-9 of the first window
let t_ck = 0
let t_sp = 0
let t_do = 0
let t_sr = 0
let wrong = 0
let k = 1
while k < 10
  let tc = 10.5n + 2n*k
  let tm = tc + 0.9n
  let tn = tc + 1.9n
  meas tran tl when v(clkl)=$&vh rise=1 td=$&tc
  meas tran tl2 when v(clkl2)=$&vh rise=1 td=$&tc
  meas tran td2 when v(dec2)=$&vh rise=1 td=$&tc
  meas tran td1 when v(dec)=$&vh rise=1 td=$&tc
  meas tran sgn find v(sq) at=$&tc
  meas tran d2 find v(sp2) at=$&tm
  meas tran e2 find v(sn2) at=$&tm
  if sgn > 0
    meas tran tdo when v(dout)=$&vh rise=1 td=$&tc
    meas tran dd find v(dout) at=$&tn
    if dd < vh
      let wrong = wrong + 1
    end
    if d2 < e2
      let wrong = wrong + 1
    end
  else
    meas tran tdo when v(dout)=$&vh fall=1 td=$&tc
    meas tran dd find v(dout) at=$&tn
    if dd > vh
      let wrong = wrong + 1
    end
    if d2 > e2
      let wrong = wrong + 1
    end
  end
  let t_ck = max(t_ck, tl - tc - 15p)
  let t_sp = max(t_sp, td2 - tl2)
  let t_do = max(t_do, tdo - tc - 15p)
  let t_sr = max(t_sr, tdo - td1)
  let k = k + 1
end
let clk_to_clkl_ps = 1e12*t_ck
let clkl_to_sp_ps = 1e12*t_sp
let delay_ps = 1e12*t_do
echo "clk_to_clkl_ps = $&clk_to_clkl_ps"
echo "clkl_to_sp_ps = $&clkl_to_sp_ps"
echo "delay_ps = $&delay_ps"
let sr_ps = 1e12*t_sr
echo "sr_ps = $&sr_ps"

* near balance: 0.1 mV, cycles 15-24; loser_mv: the highest the losing output rises
let t_late = 0
let glt = 0
let k = 15
while k < 25
  let tc = 10.5n + 2n*k
  let tm = tc + 0.9n
  meas tran tl2 when v(clkl2)=$&vh rise=1 td=$&tc
  meas tran td2 when v(dec2)=$&vh rise=1 td=$&tc
  meas tran sgn find v(sq) at=$&tc
  meas tran d2 find v(sp2) at=$&tm
  meas tran e2 find v(sn2) at=$&tm
  meas tran gp max v(sp2) from=$&tc to=$&tm
  meas tran gn max v(sn2) from=$&tc to=$&tm
  let glt = max(glt, min(gp, gn))
  if sgn > 0
    if d2 < e2
      let wrong = wrong + 1
    end
  else
    if d2 > e2
      let wrong = wrong + 1
    end
  end
  let t_late = max(t_late, td2 - tl2)
  let k = k + 1
end
let late_ps = 1e12*t_late
echo "late_ps = $&late_ps"
let loser_mv = 1e3*glt
echo "loser_mv = $&loser_mv"
echo "wrong_decisions = $&wrong"

* CLKL held low through the stretch
meas tran ckoff max v(clkl) from=30.2n to=40n
let clkl_stretch_mv = 1e3*ckoff
echo "clkl_stretch_mv = $&clkl_stretch_mv"

* kickback on the preamp outputs, input within 0.1 mV of balance
let kc = 0
let kd = 0
let k = 42
while k < 47
  let tc = 10.5n + 2n*k
  let te = tc + 1n
  let tn = tc + 2n
  meas tran kc0 find v(kcm) at=$&tc
  meas tran kc1 max v(kcm) from=$&tc to=$&te
  meas tran kd0 find v(kdm) at=$&tc
  meas tran kd1 max v(kdm) from=$&tc to=$&tn
  meas tran kd2 min v(kdm) from=$&tc to=$&tn
  let kc = max(kc, kc1 - kc0)
  let kd = max(kd, max(kd1 - kd0, kd0 - kd2))
  let k = k + 1
end
let kick_cm_mv = 1e3*kc
let kick_dm_mv = 1e3*kd
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_dm_mv = $&kick_dm_mv"

* memory: first 0 of the falling ramp against first 1 of the rising ramp
meas tran tfd when v(dout)=$&vh fall=1 td=40.6n
meas tran tfu when v(dout)=$&vh rise=1 td=160.6n
let nd = floor((tfd - 40.5n)/2n)
let nu = floor((tfu - 160.5n)/2n)
let thr1 = 0.6m - 0.02m*(nd + 0.25) + 0.01m
let thr0 = -0.6m + 0.02m*(nu + 0.25) - 0.01m
let thr_after1_mv = 1e3*thr1
let thr_after0_mv = 1e3*thr0
let memory_mv = 1e3*(thr1 - thr0)
echo "thr_after1_mv = $&thr_after1_mv"
echo "thr_after0_mv = $&thr_after0_mv"
echo "memory_mv = $&memory_mv"

* offset of the latch alone, at its input
meas tran osv avg v(dis) from=200n to=280n
let latch_os_mv = 1e3*osv
echo "latch_os_mv = $&latch_os_mv"

* power of latch and SR latch, the ideal-input pair, first window
meas tran il avg i(VDDI) from=10.5n to=30.5n
let power_uw = -1e6*il*vdd
echo "power_uw = $&power_uw"
.endc
.end
