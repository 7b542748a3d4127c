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
.options num_threads=1

* ----------------------------------------------------------------------
* Supplies and stand-ins
* ----------------------------------------------------------------------
VDD VDD 0 {supply}

* VC from the channel's own block, buffered so the DAC does not load it
XVC   VDD 0  NW VC rawmul_vcgen
Vnw   NW VDD dc 0
EVC   VCB 0  VC 0 1

* NB, 2 uA at tt into a copy of the rawmul_bias diode, biases the reference servos
XRNB VDD NBR 0 sky130_fd_pr__res_high_po_0p35 l=561
VNB  NBR NB  0
XMNB NB  NB  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* L and R held at VC, i(VL) and i(VR) are the currents the DAC puts into L and R
VL L VCB dc 0 ac 0
VR R VCB dc 0 ac 0

VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
VT5 T5 0 0

XDAC VDD 0 NW VC L R NB T0 T1 T2 T3 T4 T5 rawmul_trimdac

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

op
set oplot = $curplot
setplot const
let vsupply = {$oplot}.v(VDD)
let vc_v    = {$oplot}.v(VC)
let inb_ua  = {$oplot}.i(VNB) / 1e-6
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
* Code sweep, L and R at VC
* ----------------------------------------------------------------------
  alter VL dc = 0
  alter VR dc = 0
  let code = 0
  while code < 64
    let bit = floor((code + 0.5) / 2^0) - 2 * floor((code + 0.5) / 2^1)
    let vt = bit * vsupply
    alter VT0 dc = $&vt
    let bit = floor((code + 0.5) / 2^1) - 2 * floor((code + 0.5) / 2^2)
    let vt = bit * vsupply
    alter VT1 dc = $&vt
    let bit = floor((code + 0.5) / 2^2) - 2 * floor((code + 0.5) / 2^3)
    let vt = bit * vsupply
    alter VT2 dc = $&vt
    let bit = floor((code + 0.5) / 2^3) - 2 * floor((code + 0.5) / 2^4)
    let vt = bit * vsupply
    alter VT3 dc = $&vt
    let bit = floor((code + 0.5) / 2^4) - 2 * floor((code + 0.5) / 2^5)
    let vt = bit * vsupply
    alter VT4 dc = $&vt
    let bit = floor((code + 0.5) / 2^5) - 2 * floor((code + 0.5) / 2^6)
    let vt = bit * vsupply
    alter VT5 dc = $&vt
    op
    set oplot = $curplot
    setplot const
    let il[code] = {$oplot}.i(VL)
    let ir[code] = {$oplot}.i(VR)
    if code = 0
      let punit[0] = abs(@m.xdac.xarr.xs0.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[0] = abs(@m.xdac.xarr.xk0.xm1.msky130_fd_pr__nfet_01v8[id])
      let punit[1] = abs(@m.xdac.xarr.xs1.xu1.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[1] = abs(@m.xdac.xarr.xk1.xu1.xm1.msky130_fd_pr__nfet_01v8[id])
      let punit[2] = abs(@m.xdac.xarr.xs1.xu2.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[2] = abs(@m.xdac.xarr.xk1.xu2.xm1.msky130_fd_pr__nfet_01v8[id])
      let punit[3] = abs(@m.xdac.xarr.xs2.xu1.xu1.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[3] = abs(@m.xdac.xarr.xk2.xu1.xu1.xm1.msky130_fd_pr__nfet_01v8[id])
      let punit[4] = abs(@m.xdac.xarr.xs2.xu1.xu2.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[4] = abs(@m.xdac.xarr.xk2.xu1.xu2.xm1.msky130_fd_pr__nfet_01v8[id])
      let punit[5] = abs(@m.xdac.xarr.xs2.xu2.xu1.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[5] = abs(@m.xdac.xarr.xk2.xu2.xu1.xm1.msky130_fd_pr__nfet_01v8[id])
      let punit[6] = abs(@m.xdac.xarr.xs2.xu2.xu2.xm1.msky130_fd_pr__pfet_01v8[id])
      let nunit[6] = abs(@m.xdac.xarr.xk2.xu2.xu2.xm1.msky130_fd_pr__nfet_01v8[id])
    end
    destroy {$oplot}
    let code = code + 1
  end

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
    let mm_span[run - 1] = span
    let mm_dnl[run - 1]  = dnl_w
    let mm_inl[run - 1]  = inl_w
    let mm_cm[run - 1]   = cm_w
    let j = 0
    while j < 7
      let err_p[7 * (run - 1) + j] = punit[j] / (ir[0] / 64) - 1
      let err_n[7 * (run - 1) + j] = nunit[j] / (-il[0] / 64) - 1
      let j = j + 1
    end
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
      let vt = pass * vsupply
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
      let vt = pass * vsupply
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
let mean_span = mean(mm_span)
let mm_span_sigma_pct = sqrt(mean((mm_span - mean_span)^2)) / mean_span * 100
let mm_dnl_lsb = vecmax(mm_dnl)
let mm_inl_lsb = vecmax(mm_inl)
let mm_cm_ua = vecmax(mm_cm) / 1e-6
let unit_sigma_p_pct = sqrt(mean(err_p^2)) * 100
let unit_sigma_n_pct = sqrt(mean(err_n^2)) * 100
echo "mm_samples = $&samples"
echo "mm_span_sigma_pct = $&mm_span_sigma_pct"
echo "mm_dnl_lsb = $&mm_dnl_lsb"
echo "mm_inl_lsb = $&mm_inl_lsb"
echo "mm_cm_ua = $&mm_cm_ua"
echo "unit_sigma_p_pct = $&unit_sigma_p_pct"
echo "unit_sigma_n_pct = $&unit_sigma_n_pct"
.endc
.end
