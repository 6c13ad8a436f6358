dac_tri transition charge bench

* SUPPLY AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp_src 0 0.85
rrefp refp_src refp 1
vrefn refn_src 0 0.35
rrefn refn_src refn 1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1

* VIRTUAL GROUNDS
* The sources stand in for the OTA summing nodes and carry the element current.
vsump sump 0 0.6
vsumn sumn 0 0.6

* CONTROLS
* State per period: Z Z Z P P P Z Z Z N N N Z P N P Z N Z Z. Edges follow the
* clock falling edge at 15.625 ns with 100 ps ramps, the one-hot lines crossing
* at mid-rail as they leave the logic.
vp p_src 0 pwl(0n 0 109.375n 0 109.475n {vdd} 203.125n {vdd} 203.225n 0
+ 421.875n 0 421.975n {vdd} 453.125n {vdd} 453.225n 0 484.375n 0 484.475n {vdd}
+ 515.625n {vdd} 515.725n 0)
vz z_src 0 pwl(0n {vdd} 109.375n {vdd} 109.475n 0 203.125n 0 203.225n {vdd}
+ 296.875n {vdd} 296.975n 0 390.625n 0 390.725n {vdd} 421.875n {vdd} 421.975n 0
+ 515.625n 0 515.725n {vdd} 546.875n {vdd} 546.975n 0 578.125n 0 578.225n {vdd})
vn n_src 0 pwl(0n 0 296.875n 0 296.975n {vdd} 390.625n {vdd} 390.725n 0
+ 453.125n 0 453.225n {vdd} 484.375n {vdd} 484.475n 0 546.875n 0 546.975n {vdd}
+ 578.125n {vdd} 578.225n 0)
rp p_src p 500
rz z_src z 500
rn n_src n 500

xdut sump sumn p z n refp refn vcm vdda 0 dac_tri

* REFERENCE BAR
* Same rppd bar as in dac_tri, so the switch share of the path can be printed.
vbar bar 0 0.25
xrbar bar 0 0 rppd w=1u l=66.55u b=0

.control
tran 5p 650n 0 20p
let idiff = i(vsump) - i(vsumn)

* CHARGE PER PERIOD
* Windows open 0.5 ns before each control edge.
let q = vector(20)
let k = 0
while k lt 20
  let ta = 15.125n + k*31.25n
  let tb = ta + 31.25n
  let qtmp = 1
  meas tran qtmp integ idiff from=$&ta to=$&tb > /dev/null
  if qtmp eq 1
    echo "error: charge of period $&k not measured"
  end
  let q[k] = qtmp
  let k = k + 1
end

* RELATIVE CHARGE
* Each step is taken against an ideal step at the mid-rail crossing of its
* controls, so the 550 ps of old state at the start of a window drops out.
let ts = 31.25n
let lead = 550p/ts
let qp = q[5]
let qz = q[8]
let qn = q[11]
let charge_pp_ppm = 1e6*(q[4] - qp)/qp
let charge_zz_ppm = 1e6*(q[7] - qz)/qp
let charge_nn_ppm = 1e6*(q[10] - qn)/qp
let charge_zp_ppm = 1e6*(q[3] - qp - lead*(qz - qp))/qp
let charge_pz_ppm = 1e6*(q[6] - qz - lead*(qp - qz))/qp
let charge_zn_ppm = 1e6*(q[9] - qn - lead*(qz - qn))/qp
let charge_nz_ppm = 1e6*(q[12] - qz - lead*(qn - qz))/qp
let charge_pn_ppm = 1e6*(q[14] - qn - lead*(qp - qn))/qp
let charge_np_ppm = 1e6*(q[15] - qp - lead*(qn - qp))/qp
echo "charge_pp_ppm = $&charge_pp_ppm"
echo "charge_pz_ppm = $&charge_pz_ppm"
echo "charge_pn_ppm = $&charge_pn_ppm"
echo "charge_zp_ppm = $&charge_zp_ppm"
echo "charge_zz_ppm = $&charge_zz_ppm"
echo "charge_zn_ppm = $&charge_zn_ppm"
echo "charge_np_ppm = $&charge_np_ppm"
echo "charge_nz_ppm = $&charge_nz_ppm"
echo "charge_nn_ppm = $&charge_nn_ppm"

* NONLINEAR PART
* A common delay gives charge_XY = e*(x - y) with x, y in +1, 0, -1. What is
* left after fitting e depends on the previous state and does not cancel.
let e = (charge_pz_ppm - charge_zp_ppm + charge_zn_ppm - charge_nz_ppm + 2*charge_pn_ppm - 2*charge_np_ppm)/12
let res = vector(6)
let res[0] = abs(charge_pz_ppm - e)
let res[1] = abs(charge_zp_ppm + e)
let res[2] = abs(charge_zn_ppm - e)
let res[3] = abs(charge_nz_ppm + e)
let res[4] = abs(charge_pn_ppm - 2*e)
let res[5] = abs(charge_np_ppm + 2*e)
let charge_nonlinear_ppm = maximum(res)
echo "charge_nonlinear_ppm = $&charge_nonlinear_ppm"

* TRANSITION DELAY
* Time shift of each step from the mid-rail crossing of its controls,
* switch time constant included.
let tau_zp_ps = 1e12*ts*charge_zp_ppm*1e-6*qp/(qz - qp)
let tau_pz_ps = 1e12*ts*charge_pz_ppm*1e-6*qp/(qp - qz)
let tau_zn_ps = 1e12*ts*charge_zn_ppm*1e-6*qp/(qz - qn)
let tau_nz_ps = 1e12*ts*charge_nz_ppm*1e-6*qp/(qn - qz)
let tau_pn_ps = 1e12*ts*charge_pn_ppm*1e-6*qp/(qp - qn)
let tau_np_ps = 1e12*ts*charge_np_ppm*1e-6*qp/(qn - qp)
let taus = vector(6)
let taus[0] = tau_zp_ps
let taus[1] = tau_pz_ps
let taus[2] = tau_zn_ps
let taus[3] = tau_nz_ps
let taus[4] = tau_pn_ps
let taus[5] = tau_np_ps
let tau_spread_ps = maximum(taus) - minimum(taus)
echo "tau_pz_ps = $&tau_pz_ps"
echo "tau_pn_ps = $&tau_pn_ps"
echo "tau_zp_ps = $&tau_zp_ps"
echo "tau_zn_ps = $&tau_zn_ps"
echo "tau_np_ps = $&tau_np_ps"
echo "tau_nz_ps = $&tau_nz_ps"
echo "tau_spread_ps = $&tau_spread_ps"

* PATH RESISTANCE
* Per side in steady P: SUMP through the VREFN switch, SUMN through the VREFP switch.
meas tran isp find i(vsump) at=200n > /dev/null
meas tran isn find i(vsumn) at=200n > /dev/null
let rpath_n_ohm = 0.25/abs(isp)
let rpath_p_ohm = 0.25/abs(isn)
let rpath_ohm = (rpath_n_ohm + rpath_p_ohm)/2
echo "rpath_ohm = $&rpath_ohm"
echo "rpath_n_ohm = $&rpath_n_ohm"
echo "rpath_p_ohm = $&rpath_p_ohm"
meas tran ibar find i(vbar) at=200n > /dev/null
let ron_ohm = rpath_ohm - 0.25/abs(ibar)
echo "ron_ohm = $&ron_ohm"
.endc
.end
