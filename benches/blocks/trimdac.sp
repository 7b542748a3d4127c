trimdac block bench
* ----------------------------------------------------------------------
* trimdac.sp    Trim DAC transfer, mismatch and loading at L and R
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply = 1.80

.include spice/rawmul_trimdac.spice
.include spice/rawmul_vcgen.spice
.include spice/rawmul_sqbias.spice
.include spice/rawmul_squarer.spice
.include spice/rawmul_bias.spice
.include spice/rawmul_wellbias.spice
.options num_threads=1

* Gear integration: with the trapezoidal rule the currents of VL and VR,
* ideal sources on capacitive nodes, ring from one time point to the next.
.options method=gear

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
VDD VDD 0 {supply}

* VC, NB and the core's well from the channel's own blocks, VC buffered
* so that the DAC does not load it
XVC   VDD 0  VDD VC rawmul_vcgen
EVC   VCB 0  VC 0 1
XBI   VDD 0  VDD VC NB PB NLS NLS rawmul_bias
XWB   VDD 0  VC NW rawmul_wellbias

* squarer rails and gate level VA from the channel's rail control, the
* squarer as its load with gates at VA and L and R held at VC
XSQB  VDD 0  NW VC NB VDDQ VSSQ VA rawmul_sqbias
EVA   VAB 0  VA 0 1
XSQ   VDD 0  VDDQ VSSQ NW VAB VAB VAB VAB SL SR rawmul_squarer
VSL   SL VCB dc 0
VSR   SR VCB dc 0

* L and R held at VC, i(VL) and i(VR) are the currents the DAC puts into L and R
VL L VCB dc 0 ac 0
VR R VCB dc 0 ac 0

* code bits, a binary count that steps the code every hold time
.param hold = 200n
.csparam hold = {hold}
.csparam supply = {supply}
VT0 T0 0 dc 0 pulse(0 {supply} {hold}      1n 1n {hold - 1n}      {2 * hold})
VT1 T1 0 dc 0 pulse(0 {supply} {2 * hold}  1n 1n {2 * hold - 1n}  {4 * hold})
VT2 T2 0 dc 0 pulse(0 {supply} {4 * hold}  1n 1n {4 * hold - 1n}  {8 * hold})
VT3 T3 0 dc 0 pulse(0 {supply} {8 * hold}  1n 1n {8 * hold - 1n}  {16 * hold})
VT4 T4 0 dc 0 pulse(0 {supply} {16 * hold} 1n 1n {16 * hold - 1n} {32 * hold})
VT5 T5 0 dc 0 pulse(0 {supply} {32 * hold} 1n 1n {32 * hold - 1n} {64 * hold})

* saved vectors, the unit currents for their values at code 0
.save v(VC) v(VDDQ) v(VSSQ) i(VL) i(VR) v(xdac.xref.vp) v(xdac.xref.vm) v(xdac.xref.m)
.save @m.xdac.xarr.xs0.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk0.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac.xarr.xs1.xu1.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk1.xu1.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac.xarr.xs1.xu2.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk1.xu2.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac.xarr.xs2.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk2.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac.xarr.xs2.xu1.xu2.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk2.xu1.xu2.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac.xarr.xs2.xu2.xu1.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk2.xu2.xu1.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac.xarr.xs2.xu2.xu2.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdac.xarr.xk2.xu2.xu2.xm1.msky130_fd_pr__nfet_01v8[id]

XDAC VDD 0 VDDQ VSSQ NW VC VA L R NB T0 T1 T2 T3 T4 T5 rawmul_trimdac

.control
set num_threads=1

* Run 0 is nominal. Runs 1 to samples turn on the kit's device mismatch,
* seeded seed0 + run, so any sample can be repeated alone.
let samples = 20
let seed0   = 100
let offset  = 0.010

let codes   = vector(64)
let il      = vector(64)
let ir      = vector(64)
let punit   = vector(7)
let nunit   = vector(7)
let err_p   = vector(7 * samples)
let err_n   = vector(7 * samples)
let mm_span = vector(samples)
let mm_dnl  = vector(samples)
let mm_inl  = vector(samples)
let mm_cm   = vector(samples)
let kept    = 0
let lost    = 0
let drift   = 0

op
set oplot = $curplot
setplot const
let vc_v    = {$oplot}.v(VC)
let inb_ua  = abs(@m.xbi.xnbd.msky130_fd_pr__nfet_01v8[id]) / 1e-6
let dv_mv   = ({$oplot}.v(xdac.xref.vp) - {$oplot}.v(xdac.xref.vm)) / 2e-3
let m_err_mv = ({$oplot}.v(xdac.xref.m) - {$oplot}.v(VC)) / 1e-3
let ref_ua  = 21 * abs(@m.xdac.xref.xms1.msky130_fd_pr__pfet_01v8[id]) / 1e-6
destroy {$oplot}

let run = 0
while run <= samples

  if run > 0
    let seed = seed0 + run
    setseed $&seed
    alterparam MC_MM_SWITCH = 1
    reset
  end

* ----------------------------------------------------------------------
* Code count, L and R at VC
* ----------------------------------------------------------------------
* The codes are counted up in one transient, so that each starts from
* the last one's solution and not from a fresh operating point, which
* falls back to gmin stepping at every code; each code is read 7/8 of a
* hold time after its step.
  alter VL dc = 0
  alter VR dc = 0
  alter VT0 dc = 0
  alter VT1 dc = 0
  alter VT2 dc = 0
  alter VT3 dc = 0
  alter VT4 dc = 0
  alter VT5 dc = 0
  let tstep = hold / 8
  let tstop = 64 * hold
  tran $&tstep $&tstop
  set rawplot = $curplot
  linearize
  set dplot = $curplot
  setplot const
  let points = length({$dplot}.time)
  let reached = {$dplot}.time[points - 1] / tstop
  destroy {$rawplot}
  if points < 513 | reached < 0.999
    let lost = lost + 1
    echo "sample $&run: code count stopped at $&reached of its length"
    destroy {$dplot}
    let run = run + 1
    continue
  end
  let rail = vecmax({$dplot}.v(VDDQ)) - vecmin({$dplot}.v(VDDQ))
  if rail > drift
    let drift = rail
  end
  let rail = vecmax({$dplot}.v(VSSQ)) - vecmin({$dplot}.v(VSSQ))
  if rail > drift
    let drift = rail
  end
  let code = 0
  while code < 64
    let il[code] = {$dplot}.i(VL)[8 * code + 7]
    let ir[code] = {$dplot}.i(VR)[8 * code + 7]
    let code = code + 1
  end
  let punit[0] = abs({$dplot}.@m.xdac.xarr.xs0.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[0] = abs({$dplot}.@m.xdac.xarr.xk0.xm1.msky130_fd_pr__nfet_01v8[id][0])
  let punit[1] = abs({$dplot}.@m.xdac.xarr.xs1.xu1.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[1] = abs({$dplot}.@m.xdac.xarr.xk1.xu1.xm1.msky130_fd_pr__nfet_01v8[id][0])
  let punit[2] = abs({$dplot}.@m.xdac.xarr.xs1.xu2.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[2] = abs({$dplot}.@m.xdac.xarr.xk1.xu2.xm1.msky130_fd_pr__nfet_01v8[id][0])
  let punit[3] = abs({$dplot}.@m.xdac.xarr.xs2.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[3] = abs({$dplot}.@m.xdac.xarr.xk2.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[id][0])
  let punit[4] = abs({$dplot}.@m.xdac.xarr.xs2.xu1.xu2.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[4] = abs({$dplot}.@m.xdac.xarr.xk2.xu1.xu2.xm1.msky130_fd_pr__nfet_01v8[id][0])
  let punit[5] = abs({$dplot}.@m.xdac.xarr.xs2.xu2.xu1.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[5] = abs({$dplot}.@m.xdac.xarr.xk2.xu2.xu1.xm1.msky130_fd_pr__nfet_01v8[id][0])
  let punit[6] = abs({$dplot}.@m.xdac.xarr.xs2.xu2.xu2.xm1.msky130_fd_pr__pfet_01v8[id][0])
  let nunit[6] = abs({$dplot}.@m.xdac.xarr.xk2.xu2.xu2.xm1.msky130_fd_pr__nfet_01v8[id][0])
  destroy {$dplot}

  let diff  = il - ir
  let span  = diff[63] - diff[0]
  let lsb   = span / 63
  let dnl   = (diff[1,63] - diff[0,62]) / lsb - 1
  let inl   = (diff - diff[0] - lsb * codes) / lsb
  let cm    = il + ir
  let dnl_w = vecmax(abs(dnl))
  let inl_w = vecmax(abs(inl))
  let cm_w  = vecmax(abs(cm))

  if run > 0
    let mm_span[kept] = span
    let mm_dnl[kept]  = dnl_w
    let mm_inl[kept]  = inl_w
    let mm_cm[kept]   = cm_w
    let j = 0
    while j < 7
      let err_p[7 * kept + j] = punit[j] / (ir[0] / 64) - 1
      let err_n[7 * kept + j] = nunit[j] / (-il[0] / 64) - 1
      let j = j + 1
    end
    let kept = kept + 1
  end

  if run = 0
    let span_ua = span / 1e-6
    let lsb_ua  = lsb / 1e-6
    let cm_ua   = cm_w / 1e-6
    let cm32_ua = cm[32] / 1e-6
    echo "vc_v = $&vc_v"
    echo "inb_ua = $&inb_ua"
    echo "dv_mv = $&dv_mv"
    echo "m_err_mv = $&m_err_mv"
    echo "ref_ua = $&ref_ua"
    echo "span_ua = $&span_ua"
    echo "lsb_ua = $&lsb_ua"
    echo "dnl_lsb = $&dnl_w"
    echo "inl_lsb = $&inl_w"
    echo "cm_ua = $&cm_ua"
    echo "cm32_ua = $&cm32_ua"

* ----------------------------------------------------------------------
* Output conductance and headroom, L and R at VC -+ offset
* ----------------------------------------------------------------------
* Code 0 puts every sink on L and every source on R, code 63 all but the
* zero pair the other way.
    let gout_l = 0
    let gout_r = 0
    let sink_margin = 1
    let source_margin = 1
    let cascode_margin = 1
    let pass = 0
    while pass < 2
      let vt = pass * supply
      alter VT0 dc = $&vt
      alter VT1 dc = $&vt
      alter VT2 dc = $&vt
      alter VT3 dc = $&vt
      alter VT4 dc = $&vt
      alter VT5 dc = $&vt
      let vlow  = -offset
      let vhigh = offset
      alter VL dc = $&vhigh
      alter VR dc = $&vhigh
      op
      set oplot = $curplot
      setplot const
      let il_high = {$oplot}.i(VL)
      let ir_high = {$oplot}.i(VR)
      destroy {$oplot}
      alter VL dc = $&vlow
      alter VR dc = $&vlow
      op
      set oplot = $curplot
      setplot const
      let il_low = {$oplot}.i(VL)
      let ir_low = {$oplot}.i(VR)
      destroy {$oplot}
      let g = abs(il_high - il_low) / (2 * offset)
      if g > gout_l
        let gout_l = g
      end
      let g = abs(ir_high - ir_low) / (2 * offset)
      if g > gout_r
        let gout_r = g
      end

* sinks low and sources high at the same time is the worst headroom
      if pass = 0
        alter VL dc = $&vlow
        alter VR dc = $&vhigh
      else
        alter VL dc = $&vhigh
        alter VR dc = $&vlow
      end
      op
      set oplot = $curplot
      setplot const
      let m = abs(@m.xdac.xarr.xk0.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xk0.xm1.msky130_fd_pr__nfet_01v8[vdsat])
      if m < sink_margin
        let sink_margin = m
      end
      let m = abs(@m.xdac.xarr.xs0.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xs0.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      if m < source_margin
        let source_margin = m
      end
      let m = abs(@m.xdac.xarr.xk1.xu1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xk1.xu1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
      if m < sink_margin
        let sink_margin = m
      end
      let m = abs(@m.xdac.xarr.xs1.xu1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xs1.xu1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      if m < source_margin
        let source_margin = m
      end
      let m = abs(@m.xdac.xarr.xk2.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xk2.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
      if m < sink_margin
        let sink_margin = m
      end
      let m = abs(@m.xdac.xarr.xs2.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xs2.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      if m < source_margin
        let source_margin = m
      end
      let m = abs(@m.xdac.xarr.xk3.xu1.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xk3.xu1.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
      if m < sink_margin
        let sink_margin = m
      end
      let m = abs(@m.xdac.xarr.xs3.xu1.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xs3.xu1.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      if m < source_margin
        let source_margin = m
      end
      let m = abs(@m.xdac.xarr.xk4.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xk4.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
      if m < sink_margin
        let sink_margin = m
      end
      let m = abs(@m.xdac.xarr.xs4.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xs4.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      if m < source_margin
        let source_margin = m
      end
      let m = abs(@m.xdac.xarr.xk5a.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xk5a.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
      if m < sink_margin
        let sink_margin = m
      end
      let m = abs(@m.xdac.xarr.xs5a.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xs5a.xu1.xu1.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[vdsat])
      if m < source_margin
        let source_margin = m
      end
      let m = abs(@m.xdac.xarr.xw0.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xw0.xcn.msky130_fd_pr__nfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw0.xcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xw0.xcp.msky130_fd_pr__pfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw1.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xw1.xcn.msky130_fd_pr__nfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw1.xcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xw1.xcp.msky130_fd_pr__pfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw2.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xw2.xcn.msky130_fd_pr__nfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw2.xcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xw2.xcp.msky130_fd_pr__pfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw3.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xw3.xcn.msky130_fd_pr__nfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw3.xcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xw3.xcp.msky130_fd_pr__pfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw4.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xw4.xcn.msky130_fd_pr__nfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw4.xcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xw4.xcp.msky130_fd_pr__pfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw5.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xarr.xw5.xcn.msky130_fd_pr__nfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      let m = abs(@m.xdac.xarr.xw5.xcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xarr.xw5.xcp.msky130_fd_pr__pfet_01v8[vdsat])
      if m < cascode_margin
        let cascode_margin = m
      end
      destroy {$oplot}
      let pass = pass + 1
    end
    let gout_l_ns = gout_l / 1e-9
    let gout_r_ns = gout_r / 1e-9
    let sink_margin_mv = sink_margin * 1000
    let source_margin_mv = source_margin * 1000
    echo "gout_l_ns = $&gout_l_ns"
    echo "gout_r_ns = $&gout_r_ns"
    echo "sink_margin_mv = $&sink_margin_mv"
    let cascode_margin_mv = cascode_margin * 1000
    echo "source_margin_mv = $&source_margin_mv"
    echo "cascode_margin_mv = $&cascode_margin_mv"

* ----------------------------------------------------------------------
* Capacitance at L and R, 300 MHz, codes 0 and 63
* ----------------------------------------------------------------------
    alter VL dc = 0
    alter VR dc = 0
    let cap_l = 0
    let cap_r = 0
    let pass = 0
    while pass < 2
      let vt = pass * supply
      alter VT0 dc = $&vt
      alter VT1 dc = $&vt
      alter VT2 dc = $&vt
      alter VT3 dc = $&vt
      alter VT4 dc = $&vt
      alter VT5 dc = $&vt
      alter VL acmag = 1
      alter VR acmag = 0
      ac lin 1 300meg 300meg
      set oplot = $curplot
      setplot const
      let c = -imag({$oplot}.i(VL)) / (2 * pi * {$oplot}.frequency)
      if real(c) > cap_l
        let cap_l = real(c)
      end
      destroy {$oplot}
      alter VL acmag = 0
      alter VR acmag = 1
      ac lin 1 300meg 300meg
      set oplot = $curplot
      setplot const
      let c = -imag({$oplot}.i(VR)) / (2 * pi * {$oplot}.frequency)
      if real(c) > cap_r
        let cap_r = real(c)
      end
      destroy {$oplot}
      let pass = pass + 1
    end
    alter VR acmag = 0
    let cap_l_ff = cap_l / 1e-15
    let cap_r_ff = cap_r / 1e-15
    echo "cap_l_ff = $&cap_l_ff"
    echo "cap_r_ff = $&cap_r_ff"
  end

  let run = run + 1
end

* ----------------------------------------------------------------------
* Mismatch summary
* ----------------------------------------------------------------------
* over the samples whose code count finished; the rails must hold still
* through every count
let rail_drift_mv = drift / 1e-3
echo "mm_samples = $&kept"
echo "mm_lost = $&lost"
echo "rail_drift_mv = $&rail_drift_mv"
if kept > 0
  let last = kept - 1
  let span_k = mm_span[0,last]
  let mean_span = mean(span_k)
  let mm_span_sigma_pct = sqrt(mean((span_k - mean_span)^2)) / mean_span * 100
  let mm_dnl_lsb = vecmax(mm_dnl[0,last])
  let mm_inl_lsb = vecmax(mm_inl[0,last])
  let mm_cm_ua = vecmax(mm_cm[0,last]) / 1e-6
  let last = 7 * kept - 1
  let unit_sigma_p_pct = sqrt(mean(err_p[0,last]^2)) * 100
  let unit_sigma_n_pct = sqrt(mean(err_n[0,last]^2)) * 100
  echo "mm_span_sigma_pct = $&mm_span_sigma_pct"
  echo "mm_dnl_lsb = $&mm_dnl_lsb"
  echo "mm_inl_lsb = $&mm_inl_lsb"
  echo "mm_cm_ua = $&mm_cm_ua"
  echo "unit_sigma_p_pct = $&unit_sigma_p_pct"
  echo "unit_sigma_n_pct = $&unit_sigma_n_pct"
end
.endc
.end
