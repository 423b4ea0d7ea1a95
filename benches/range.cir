* range: the input common-mode range and the output swing (the manual's section 9).
* icmr_follow_lo_v / _hi_v: the span of in_pos around vcm over which a unity-gain follower's gain
*   error, |1 - d(out)/d(in)| from a DC sweep of its input over the supply (5 mV steps), stays
*   below follow_error_pct: the nearest crossing on each side of vcm, the rail where none is.
* icmr_gain_lo_v / _hi_v: the span of the common mode around vcm over which the open-loop gain stays
*   within gain_drop_db of its value at vcm, out held at vcm (the manual's Table 6: VinDC swept,
*   VoutDC at mid-supply): the DC loop through 1 GH closes in_neg on out - Vlevc + in_pos, so the
*   loop holds out at Vlevc whatever the common mode, and the loop is open at AC (in_neg held by
*   1 F). The gain at 1 Hz by AC, stepped out from vcm in 20 mV steps, linear between the last two.
* out_swing_lo_v / _hi_v: the output levels at which the open-loop gain falls gain_drop_db below its
*   value with out at vcm, the inputs at vcm: the same loop on another instance, Vlevel swept in
*   10 mV steps (a DC sweep), the gain d(out)/d(vid) along it (vid = in_pos - in_neg), CL on out
*   as everywhere.
* *_xchk, each by another method on the same quantity:
*   icmr_follow: the follower's gain error by AC instead of the DC sweep's derivative, |1 - v(out)|
*     for 1 V on its input at 1 Hz, at each level of the grid below. (Where the open loop's gain
*     falls to 100/follow_error_pct - 1 is no second method: the follower's error holds its
*     common-mode error too, which at the low edge and 1.08 V moves that edge by 0.2 V.)
*   icmr_gain: the same gain by DC instead of AC: Vlevc stepped 10 mV either side of vcm at each
*     common mode of the grid (a nested DC sweep), A = d(out)/d(vid) over those steps.
*   out_swing: the gain at 1 Hz by AC at each output level of the grid instead of the DC sweep's
*     derivative.
* STATE sat_margin_<edge>_v (edge: icmr_gain_lo/hi, out_swing_lo/hi): the smallest saturation
*   margin vds - vdsat (PSP's op outputs vds and vdss, in the NMOS sense for a PMOS) among the
*   stage's devices at the AC step nearest the edge: the input stage M1, M2, M4, M5, M5_cas, the
*   output stage M9, M7_cas, M7. Where a device's gds rises gradually with falling vds, or a tail
*   runs at the edge of saturation already at vcm, the gain falls well past vds = vdsat, so the
*   margin says which side of the edge a device is on, not where the edge is.
*   A DUT without devices of those names leaves these lines out.
* STATE follow_out_v / follow_in_v: the validity rule's (see ol.cir), of the follower at vcm.
* STATE gain_mid_db, out_gain_mid_db: the open-loop gain at vcm, by the AC and the DC method.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see ol.cir), one per instance
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0
Bbias_s vref ibias_s i = {ibias}*tanh(v(vref, ibias_s)/0.05)
Bbias_c vref ibias_c i = {ibias}*tanh(v(vref, ibias_c)/0.05)

* the follower
Vfin fin 0 dc {vcm} ac 1
Xdut_f fin out_f out_f ibias en vdd vss udamp_ota
CL_f out_f 0 {cl}

* the output swing: in_neg = out - Vlevel + in_pos at DC, so the loop holds out at Vlevel
Vinp_s inp_s 0 dc {vcm} ac 1
Vlevel level 0 dc {vcm}
Bshift outs_s 0 v = v(out_s) - v(level) + v(inp_s)
Lfb_s outs_s inn_s 1G
Cfb_s inn_s 0 1
Xdut_s inp_s inn_s out_s ibias_s en vdd vss udamp_ota
CL_s out_s 0 {cl}

* the common mode: the same DC loop, in_pos at Vinc, out held at Vlevc (vcm)
Vinc inp_c 0 dc {vcm} ac 1
Vlevc level_c 0 dc {vcm}
Bshift_c outs_c 0 v = v(out_c) - v(level_c) + v(inp_c)
Lfb_c outs_c inn_c 1G
Cfb_c inn_c 0 1
Xdut_c inp_c inn_c out_c ibias_c en vdd vss udamp_ota
CL_c out_c 0 {cl}

.control
set num_threads=1
op
let out_op_v = v(out_f)
let in_op_v = v(fin)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v

* -- the follower along a DC sweep of its input: its gain error
dc vfin 0 $&vdd 0.005
let vcm_at = const.vcm
let slope = deriv(v(out_f))
let follow_err = abs(1 - slope)
let err_max = follow_error_pct/100
* where the error never crosses on one side, the sweep's end (the rail) is the edge: meas leaves
* a vector it cannot measure as it was
let icmr_follow_lo_v = 0
let icmr_follow_hi_v = const.vdd
meas dc icmr_follow_lo_v when follow_err=err_max cross=last to=$&vcm_at
meas dc icmr_follow_hi_v when follow_err=err_max cross=1 from=$&vcm_at
echo FIGURE icmr_follow_lo_v $&icmr_follow_lo_v
echo FIGURE icmr_follow_hi_v $&icmr_follow_hi_v

* -- the output swing along a DC sweep of Vlevel. The ends as control variables: `dc name
* $&vector` with a negative or computed start loses the source's name here (ngspice 45).
let lvl_lo = 0.02*vdd
let lvl_hi = 0.98*vdd
set lvl_lo = $&lvl_lo
set lvl_hi = $&lvl_hi
dc vlevel $lvl_lo $lvl_hi 0.01
let vcm_at = const.vcm
let vid_s = v(inp_s) - v(inn_s)
let out_gain = db(deriv(v(out_s))/deriv(vid_s))
meas dc out_gain_mid_db find out_gain when v(out_s)=$&vcm_at cross=1
echo STATE out_gain_mid_db $&out_gain_mid_db
let out_thr = out_gain_mid_db - gain_drop_db
meas dc out_swing_lo_v find v(out_s) when out_gain=out_thr cross=last to=$&vcm_at
meas dc out_swing_hi_v find v(out_s) when out_gain=out_thr cross=1 from=$&vcm_at
echo FIGURE out_swing_lo_v $&out_swing_lo_v
echo FIGURE out_swing_hi_v $&out_swing_hi_v

* -- the grid of levels both open loops are stepped over, 20 mV apart over the supply: the common
* mode (by DC and by AC) and the output level (by AC). Its curves live in vectors made in the const
* plot and set element by element (const.x[k]): each analysis makes a plot of its own, where the
* last one's vectors are not seen.
setplot const
let step_v = 0.02
let n = floor((0.96*vdd)/step_v) + 1
let grid = 0.02*vdd + step_v*vector(n)
let g_dc = vector(n)*0
let g_fw = vector(n)*0
let g_in = vector(n)*0
let g_out = vector(n)*0
* the margins start at a value no device gives (1e99 V): a DUT without the devices named below
* leaves them there (each failed let keeps it), and no margin line is printed for them
let m_in = vector(n)*0 + 1e99
let m_out = vector(n)*0 + 1e99
let k = vector(2)*0
let c = floor((vcm - grid[0])/step_v + 0.5)
let follow_thr = -20*log10(follow_error_pct/100)

* the open-loop gain against the common mode by DC: Vlevel in three steps 10 mV apart around vcm
* (the inner sweep) at each common mode of the grid (the outer), out held near vcm; a block of
* three per common mode, A from its two ends
let lvl_lo = vcm - 0.01
let lvl_hi = vcm + 0.01
let cm_lo = grid[0]
let cm_hi = grid[n - 1] + step_v/2
set lvl_lo = $&lvl_lo
set lvl_hi = $&lvl_hi
set cm_lo = $&cm_lo
set cm_hi = $&cm_hi
dc vlevc $lvl_lo $lvl_hi 0.01 vinc $cm_lo $cm_hi 0.02
let vid_n = v(inp_c) - v(inn_c)
let out_n = v(out_c)
let i = 0
while i lt const.n
  let a_lo = 3*i
  let a_hi = 3*i + 2
  let const.g_dc[i] = db((out_n[a_hi] - out_n[a_lo])/(vid_n[a_hi] - vid_n[a_lo]))
  let i = i + 1
end

* both open loops by AC on the grid (Vinp: the common mode; Vlevel: the output level), an AC point
* each, and the saturation margins there
ac lin 1 1 1
let gain_mid_db = db(v(out_c))
echo STATE gain_mid_db $&gain_mid_db
alter vlevc dc = $&vcm
while const.k[0] lt const.n
  let lv = const.grid[const.k[0]]
  alter vfin dc = $&lv
  alter vinc dc = $&lv
  alter vlevel dc = $&lv
  ac lin 1 1 1
  let i = const.k[0]
  * the follower's error as its reciprocal in dB, so that it falls past its threshold as the gains do
  let const.g_fw[i] = -db(1 - v(out_f))
  let const.g_in[i] = db(v(out_c))
  let const.g_out[i] = db(v(out_s))
  let s1 = @n.xdut_c.xm1.nsg13_lv_nmos[vds] - @n.xdut_c.xm1.nsg13_lv_nmos[vdss]
  let s2 = @n.xdut_c.xm2.nsg13_lv_nmos[vds] - @n.xdut_c.xm2.nsg13_lv_nmos[vdss]
  let s4 = @n.xdut_c.xm4.nsg13_lv_pmos[vds] - @n.xdut_c.xm4.nsg13_lv_pmos[vdss]
  let s5 = @n.xdut_c.xm5.nsg13_lv_nmos[vds] - @n.xdut_c.xm5.nsg13_lv_nmos[vdss]
  let s5c = @n.xdut_c.xm5_cas.nsg13_lv_nmos[vds] - @n.xdut_c.xm5_cas.nsg13_lv_nmos[vdss]
  let s9 = @n.xdut_s.xm9.nsg13_lv_pmos[vds] - @n.xdut_s.xm9.nsg13_lv_pmos[vdss]
  let s7c = @n.xdut_s.xm7_cas.nsg13_lv_nmos[vds] - @n.xdut_s.xm7_cas.nsg13_lv_nmos[vdss]
  let s7 = @n.xdut_s.xm7.nsg13_lv_nmos[vds] - @n.xdut_s.xm7.nsg13_lv_nmos[vdss]
  * the smallest of each stage's margins, two at a time: min(a, b) = (a + b - |a - b|)/2
  let s12 = (s1 + s2 - abs(s1 - s2))/2
  let s45 = (s4 + s5 - abs(s4 - s5))/2
  let s45c = (s45 + s5c - abs(s45 - s5c))/2
  let const.m_in[i] = (s12 + s45c - abs(s12 - s45c))/2
  let s77 = (s7c + s7 - abs(s7c - s7))/2
  let const.m_out[i] = (s9 + s77 - abs(s9 - s77))/2
  let const.k[0] = const.k[0] + 1
end
alter vfin dc = $&vcm
alter vinc dc = $&vcm
alter vlevel dc = $&vcm

* each edge: stepped out from vcm's grid point until the curve falls below its threshold, linear
* between the last two points; the grid's end where it never does. The margin is the stage's at
* the last point above the threshold.
* job 0: icmr_gain (the common mode by AC, 6 dB down); 1: its second method (by DC); 2: icmr_follow's
* second method (the follower by AC, its error's threshold); 3: out_swing's (the output level by
* AC, 6 dB down). Side -1: lo, 1: hi. (ngspice's `if` compares numbers, not words.)
foreach job 0 1 2 3
  setplot const
  let y = g_in
  let m = m_in
  if $job eq 1
    let y = g_dc
  end
  if $job eq 3
    let y = g_out
    let m = m_out
  end
  let thr = y[c] - gain_drop_db
  if $job eq 2
    let y = g_fw
    let thr = follow_thr
  end
  foreach d -1 1
    setplot const
    let j = c
    while (j + $d ge 0) and (j + $d lt n) and (y[j + $d] ge thr)
      let j = j + $d
    end
    let e = grid[j]
    if (j + $d ge 0) and (j + $d lt n)
      let e = grid[j] + $d*step_v*(y[j] - thr)/(y[j] - y[j + $d])
    end
    let margin = m[j]
    let code = 10*$job + $d
    if code eq -1
      echo FIGURE icmr_gain_lo_v $&e
      if margin lt 1e90
        echo STATE sat_margin_icmr_gain_lo_v $&margin
      end
    end
    if code eq 1
      echo FIGURE icmr_gain_hi_v $&e
      if margin lt 1e90
        echo STATE sat_margin_icmr_gain_hi_v $&margin
      end
    end
    if code eq 9
      echo FIGURE icmr_gain_lo_v_xchk $&e
    end
    if code eq 11
      echo FIGURE icmr_gain_hi_v_xchk $&e
    end
    if code eq 19
      echo FIGURE icmr_follow_lo_v_xchk $&e
    end
    if code eq 21
      echo FIGURE icmr_follow_hi_v_xchk $&e
    end
    if code eq 29
      echo FIGURE out_swing_lo_v_xchk $&e
      if margin lt 1e90
        echo STATE sat_margin_out_swing_lo_v $&margin
      end
    end
    if code eq 31
      echo FIGURE out_swing_hi_v_xchk $&e
      if margin lt 1e90
        echo STATE sat_margin_out_swing_hi_v $&margin
      end
    end
  end
end
.endc
.end
