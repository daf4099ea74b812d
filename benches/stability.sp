* ----------------------------------------------------------------------------------------------
* stability: loop gain of the four guard followers in hold
* ----------------------------------------------------------------------------------------------
* Run by scripts/loop_gain.tcl: its netlist moves XGA's gate in each guard to fb, with
* VLB fb OUT dc 0 ac 1 and ILB 0 fb dc 0 ac 1 (Middlebrook, voltage and current injection).
* Both: the guard's output stage runs on under 1 uA, so OUT is no low impedance against
* XGA's gate, and the voltage injection alone read the margin up to 7 deg high.
* One source at a time: the four loops share VDD and the bias nets.
vdd vdd 0 {vdd}
vz zero 0 0
iib vdd ibias dc 10u
* wells from VDD, set below by point
vw1 w1 vdd dc -0.42
vw2 w2 vdd dc -0.42
* hold: PD_A, CAL, GEAR, PRESET, CLKL low; SP = SN = 0
xb vdd 0 ibias zero vbn vrest vlor papcal_bias
xh vdd 0 w1 w2 vlo vrest vlor zero zero zero papcal_wellhold
xp vdd 0 zero zero zero zero zero zero vbn vrest w1 w2 vlo papcal_pump
* wake latches held cleared, as after a calibration: with PD_A, PRESET and CAL low either
* state holds, and an operating point may land in either (no current flows in these sources)
vlp xp.pnd 0 0
vlh xh.pnd 0 0
* VBN load of the preamp tail (15 units)
xlv 0 vbn 0 0 sg13_lv_nmos w=2u l=1u m=15
.control
set wr_singlescale
set wr_vecnames
set loops = ( pump_w1 pump_w2 wellhold_w1 wellhold_w2 )
set guards = ( xp.xgu1 xp.xgu2 xh.xgu1 xh.xgu2 )
set outs = ( xp.g1 xp.g2 xh.g1 xh.g2 )
foreach g $guards
  alter @v.{$g}.vlb[acmag] = 0
  alter @i.{$g}.ilb[acmag] = 0
end
* points, mV below VDD. Not VDD itself: there XGO sources the sink in triode by design,
* so |T| stays under 1 (0.77 at tt) and has no crossing.
set pts = ( 420 300 200 100 50 20 )
echo loop points mv: $pts
foreach d $pts
  alter vw1 dc = -{$d}m
  alter vw2 dc = -{$d}m
  op
  let o1 = (v(xp.g1) - v(w1))*1e3
  let o2 = (v(xp.g2) - v(w2))*1e3
  let o3 = (v(xh.g1) - v(w1))*1e3
  let o4 = (v(xh.g2) - v(w2))*1e3
  echo follower offsets mv at {$d}: $&o1 $&o2 $&o3 $&o4
  foreach k 1 2 3 4
    set g = $guards[$k]
    set o = $outs[$k]
    set n = $loops[$k]
    alter @v.{$g}.vlb[acmag] = 1
    ac dec 40 1k 10g
    alter @v.{$g}.vlb[acmag] = 0
    let tv = -v({$o})/v({$g}.fb)
    set pv = $curplot
    alter @i.{$g}.ilb[acmag] = 1
    ac dec 40 1k 10g
    alter @i.{$g}.ilb[acmag] = 0
    * ix: the injected current's part into OUT
    let ix = i(v.{$g}.vlb)
    let ti = ix/(1 - ix)
    let tv = {$pv}.tv
    let tvr = real(tv)
    let tvi = imag(tv)
    let tir = real(ti)
    let tii = imag(ti)
    wrdata t_{$n}_{$d}.dat tvr tvi tir tii
  end
  destroy all
end
.endc
.end
