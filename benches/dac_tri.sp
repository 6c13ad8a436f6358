dac_tri transition charge bench

* SUPPLY AND REFERENCES
* Each reference reaches the macro through the 20 Ohm that the IP allows, and
* is decoupled on chip.
vdda vdda 0 {vdd}
vrefp refp_src 0 0.85
rrefp refp_src refp 20
vrefn refn_src 0 0.35
rrefn refn_src refn 20
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 20
xdecap refp refn vcm 0 refdecap

* VIRTUAL GROUNDS
* The sources stand in for the OTA summing nodes and carry the element current.
vsump sump 0 0.6
vsumn sumn 0 0.6

* CHARGE METER
* The differential current is integrated by the simulator into cq (1 V per pC),
* so the charges do not depend on how coarsely the flat stretches are sampled.
fqp 0 qdiff vsump 1
fqn qdiff 0 vsumn 1
cq qdiff 0 1p
rq qdiff 0 1e12

* CLOCK AND RESET
* Falling edges cross mid-rail at 15.625 ns + k*31.25 ns. Reset is released in
* the first high phase, and asserted again late in the P state of period 38.
vclk clk_src 0 pulse({vdd} 0 15.575n 100p 100p 15.525n 31.25n)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0n 0 8n 0 8.1n {vdd} 1223n {vdd} 1223.1n 0)
rrstn rstn_src rstn 500

* CONTROLS
* Period k holds the state taken at falling edge k: Z Z Z P P P Z Z Z N N N Z P
* N P Z N Z Z, then P N P Z N Z three times and a last P. The logic moves its
* state on the rising edge, so the controls change 2 ns after it. They are
* aligned in periods 0 to 19. In periods 20 to 25 P leads the other two by
* 300 ps, in 26 to 31 Z leads, and in 32 to 37 N leads, so each pair changes in
* both orders.
vp p_src 0
+ pwl(0n 0 95.7n 0 95.8n {vdd} 189.45n {vdd} 189.55n 0 408.2n 0 408.3n {vdd} 439.45n {vdd}
+ 439.55n 0 470.7n 0 470.8n {vdd} 501.95n {vdd} 502.05n 0 626.65n 0 626.75n {vdd} 657.9n
+ {vdd} 658n 0 689.15n 0 689.25n {vdd} 720.4n {vdd} 720.5n 0 814.45n 0 814.55n {vdd} 845.7n
+ {vdd} 845.8n 0 876.95n 0 877.05n {vdd} 908.2n {vdd} 908.3n 0 1001.95n 0 1002.05n {vdd}
+ 1033.2n {vdd} 1033.3n 0 1064.45n 0 1064.55n {vdd} 1095.7n {vdd} 1095.8n 0 1189.45n 0
+ 1189.55n {vdd})
vz z_src 0
+ pwl(0n {vdd} 95.7n {vdd} 95.8n 0 189.45n 0 189.55n {vdd} 283.2n {vdd} 283.3n 0 376.95n 0
+ 377.05n {vdd} 408.2n {vdd} 408.3n 0 501.95n 0 502.05n {vdd} 533.2n {vdd} 533.3n 0 564.45n 0
+ 564.55n {vdd} 626.95n {vdd} 627.05n 0 720.7n 0 720.8n {vdd} 751.95n {vdd} 752.05n 0 783.2n
+ 0 783.3n {vdd} 814.15n {vdd} 814.25n 0 907.9n 0 908n {vdd} 939.15n {vdd} 939.25n 0 970.4n 0
+ 970.5n {vdd} 1001.95n {vdd} 1002.05n 0 1095.7n 0 1095.8n {vdd} 1126.95n {vdd} 1127.05n 0
+ 1158.2n 0 1158.3n {vdd} 1189.45n {vdd} 1189.55n 0)
vn n_src 0
+ pwl(0n 0 283.2n 0 283.3n {vdd} 376.95n {vdd} 377.05n 0 439.45n 0 439.55n {vdd} 470.7n {vdd}
+ 470.8n 0 533.2n 0 533.3n {vdd} 564.45n {vdd} 564.55n 0 658.2n 0 658.3n {vdd} 689.45n {vdd}
+ 689.55n 0 751.95n 0 752.05n {vdd} 783.2n {vdd} 783.3n 0 845.7n 0 845.8n {vdd} 876.95n {vdd}
+ 877.05n 0 939.45n 0 939.55n {vdd} 970.7n {vdd} 970.8n 0 1032.9n 0 1033n {vdd} 1064.15n
+ {vdd} 1064.25n 0 1126.65n 0 1126.75n {vdd} 1157.9n {vdd} 1158n 0)
rp p_src p 300
rz z_src z 300
rn n_src n 300

xdut sump sumn p z n clk rstn refp refn vcm vdda 0 dac_tri

* OPERATING POINT
* Started at 0 V, Newton fails on the latches and then on the bar nodes, which
* carry no current in the zero state. The reset state and VCM are given as a
* start, so the first Newton run converges at every corner. KLU cannot add the
* matrix entries that a .nodeset needs, so this small bench, which holds no
* extracted cell, takes the Sparse solver.
.options sparse
.nodeset v(xdut.clkb)=0 v(xdut.clki)={vdd}
.nodeset v(xdut.xp)=0.6 v(xdut.xn)=0.6
.nodeset v(xdut.rp1)=0.6 v(xdut.rn1)=0.6 v(xdut.rp2)=0.6 v(xdut.rn2)=0.6
.nodeset v(xdut.rp3)=0.6 v(xdut.rn3)=0.6 v(xdut.rp4)=0.6 v(xdut.rn4)=0.6
.nodeset v(xdut.rp5)=0.6 v(xdut.rn5)=0.6 v(xdut.rp6)=0.6 v(xdut.rn6)=0.6
.nodeset v(xdut.rp7)=0.6 v(xdut.rn7)=0.6 v(xdut.rp8)=0.6 v(xdut.rn8)=0.6
.nodeset v(xdut.rp9)=0.6 v(xdut.rn9)=0.6 v(xdut.rp10)=0.6 v(xdut.rn10)=0.6
.nodeset v(xdut.rp11)=0.6 v(xdut.rn11)=0.6
.nodeset v(xdut.xffp.a)=0 v(xdut.xffp.b)={vdd} v(xdut.xffp.c)=0 v(xdut.xffp.s)=0 v(xdut.xffp.sb)={vdd}
.nodeset v(xdut.xffp.align)=0 v(xdut.xffp.alignb)={vdd}
.nodeset v(xdut.xffz.a)=0 v(xdut.xffz.b)={vdd} v(xdut.xffz.c)=0 v(xdut.xffz.s)=0 v(xdut.xffz.sb)={vdd}
.nodeset v(xdut.xffz.align)=0 v(xdut.xffz.alignb)={vdd}
.nodeset v(xdut.xffn.a)=0 v(xdut.xffn.b)={vdd} v(xdut.xffn.c)=0 v(xdut.xffn.s)=0 v(xdut.xffn.sb)={vdd}
.nodeset v(xdut.xffn.align)=0 v(xdut.xffn.alignb)={vdd}

* REFERENCE BAR
* Same unit segments as in dac_tri, so the switch share of the path can be printed.
vbar bar0 0 0.25
xrbar1 bar0 bar1 0 rppd w=2u l=10.84u b=0
xrbar2 bar1 bar2 0 rppd w=2u l=10.84u b=0
xrbar3 bar2 bar3 0 rppd w=2u l=10.84u b=0
xrbar4 bar3 bar4 0 rppd w=2u l=10.84u b=0
xrbar5 bar4 bar5 0 rppd w=2u l=10.84u b=0
xrbar6 bar5 bar6 0 rppd w=2u l=10.84u b=0
xrbar7 bar6 bar7 0 rppd w=2u l=10.84u b=0
xrbar8 bar7 bar8 0 rppd w=2u l=10.84u b=0
xrbar9 bar8 bar9 0 rppd w=2u l=10.84u b=0
xrbar10 bar9 bar10 0 rppd w=2u l=10.84u b=0
xrbar11 bar10 bar11 0 rppd w=2u l=10.84u b=0
xrbar12 bar11 0 0 rppd w=2u l=10.84u b=0

.control
save v(qdiff) i(vsump) i(vsumn) i(vrefp) i(vrefn) i(vvcm) i(vbar) v(clk) v(vdda) v(refp) v(refn)
tran 5p 1232n 0 1n
let idiff = i(vsump) - i(vsumn)
let ts = 31.25n
let vmid = v(vdda)[0]/2
* State codes: N 0, Z 1, P 2
compose seq values 1 1 1 2 2 2 1 1 1 0 0 0 1 2 0 2 1 0 1 1 2 0 2 1 0 1 2 0 2 1 0 1 2 0 2 1 0 1

* CHARGE PER PERIOD
* Each window opens 0.625 ns before the nominal falling edge. A time passed to
* meas keeps six digits, and these opening times need no more.
let nwin = 38
let q = vector(nwin)
let k = 0
while k lt nwin
  let ta = 15n + k*ts
  let tb = ta + ts
  let qa = 1e3
  let qb = 1e3
  meas tran qa find v(qdiff) at=$&ta > /dev/null
  meas tran qb find v(qdiff) at=$&tb > /dev/null
  if qa eq 1e3 or qb eq 1e3
    echo "ERROR: charge of period $&k not measured"
  end
  let q[k] = 1p*(qb - qa)
  let k = k + 1
end

* CLOCK AT THE PIN
* A meas result keeps seven digits, so the edge is taken once, early in the
* run, where that resolves 0.1 ps.
let tclk = -1
meas tran tclk when v(clk)=$&vmid fall=4 > /dev/null
if tclk lt 0
  echo "ERROR: falling clock edge not found"
end
let tpin = tclk - 109.375n

* RELATIVE CHARGE
* Each step is taken against an ideal step at the nominal clock edge, so the
* 0.625 ns of old state at the start of a window drops out.
let lead = 0.625n/ts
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
* Time shift of each step from the falling clock edge at the pin, retiming,
* gate drive and switch time constant included. The charge gives the shift from
* the nominal edge, and the delay of the edge at the pin is taken off.
let qs = vector(3)
let qs[0] = qn
let qs[1] = qz
let qs[2] = qp
let tau = 0*vector(nwin)
let k = 1
while k lt nwin
  let kold = k - 1
  let sold = seq[kold]
  let snew = seq[k]
  if sold ne snew
    let qold = qs[sold]
    let qnew = qs[snew]
    let tau[k] = 1e12*(ts*(q[k] - qnew - lead*(qold - qnew))/(qold - qnew) - tpin)
  end
  let k = k + 1
end
let tau_zp_ps = tau[3]
let tau_pz_ps = tau[6]
let tau_zn_ps = tau[9]
let tau_nz_ps = tau[12]
let tau_pn_ps = tau[14]
let tau_np_ps = tau[15]
let taus = vector(6)
let taus[0] = tau_zp_ps
let taus[1] = tau_pz_ps
let taus[2] = tau_zn_ps
let taus[3] = tau_nz_ps
let taus[4] = tau_pn_ps
let taus[5] = tau_np_ps
let tau_spread_ps = maximum(taus) - minimum(taus)
let step_delay_ps = mean(taus)
echo "tau_pz_ps = $&tau_pz_ps"
echo "tau_pn_ps = $&tau_pn_ps"
echo "tau_zp_ps = $&tau_zp_ps"
echo "tau_zn_ps = $&tau_zn_ps"
echo "tau_np_ps = $&tau_np_ps"
echo "tau_nz_ps = $&tau_nz_ps"
echo "tau_spread_ps = $&tau_spread_ps"
echo "step_delay_ps = $&step_delay_ps"

* CONTROL SKEW
* Periods 13 to 18 hold the six transitions with aligned controls and the
* same one-period history as each skewed group.
let shift = vector(18)
let j = 0
while j lt 18
  let kref = 13 + j%6
  let kskew = 20 + j
  let shift[j] = abs(tau[kskew] - tau[kref])
  let j = j + 1
end
let skew_shift_ps = maximum(shift)
echo "skew_shift_ps = $&skew_shift_ps"

* PATH RESISTANCE
* Per side in steady P, from the reference node that the decoupling holds:
* SUMP through the VREFN switch, SUMN through the VREFP switch.
let tp = 15.625n + 5*ts + 14n
let isp = 0
let isn = 0
let vrn = 0
let vrp = 0
meas tran isp find i(vsump) at=$&tp > /dev/null
meas tran isn find i(vsumn) at=$&tp > /dev/null
meas tran vrn find v(refn) at=$&tp > /dev/null
meas tran vrp find v(refp) at=$&tp > /dev/null
if isp eq 0 or isn eq 0 or vrn eq 0 or vrp eq 0
  echo "ERROR: steady P state not measured"
end
let rpath_n_ohm = (0.6 - vrn)/abs(isp)
let rpath_p_ohm = (vrp - 0.6)/abs(isn)
let rpath_ohm = (rpath_n_ohm + rpath_p_ohm)/2
echo "rpath_ohm = $&rpath_ohm"
echo "rpath_n_ohm = $&rpath_n_ohm"
echo "rpath_p_ohm = $&rpath_p_ohm"
let ibar = 0
meas tran ibar find i(vbar) at=$&tp > /dev/null
if ibar eq 0
  echo "ERROR: bar current not measured"
end
let ron_ohm = rpath_ohm - 0.25/abs(ibar)
echo "ron_ohm = $&ron_ohm"

* STATIC REFERENCE CURRENT
* Mean current drawn from each reference late in the steady P, Z and N periods.
let iref = vector(9)
let m = 0
foreach state 5 8 11
  let ta = 15.625n + $state*ts + 3n
  let tb = ta + 11n
  foreach source vrefp vrefn vvcm
    let itmp = 1
    meas tran itmp avg i($source) from=$&ta to=$&tb > /dev/null
    if itmp eq 1
      echo "ERROR: static current of $source not measured"
    end
    let iref[m] = -1e6*itmp
    let m = m + 1
  end
end
let iref_vrefp_p_ua = iref[0]
let iref_vrefn_p_ua = iref[1]
let iref_vcm_p_ua = iref[2]
let iref_vrefp_z_ua = iref[3]
let iref_vrefn_z_ua = iref[4]
let iref_vcm_z_ua = iref[5]
let iref_vrefp_n_ua = iref[6]
let iref_vrefn_n_ua = iref[7]
let iref_vcm_n_ua = iref[8]
echo "iref_vrefp_p_ua = $&iref_vrefp_p_ua"
echo "iref_vrefn_p_ua = $&iref_vrefn_p_ua"
echo "iref_vcm_p_ua = $&iref_vcm_p_ua"
echo "iref_vrefp_z_ua = $&iref_vrefp_z_ua"
echo "iref_vrefn_z_ua = $&iref_vrefn_z_ua"
echo "iref_vcm_z_ua = $&iref_vcm_z_ua"
echo "iref_vrefp_n_ua = $&iref_vrefp_n_ua"
echo "iref_vrefn_n_ua = $&iref_vrefn_n_ua"
echo "iref_vcm_n_ua = $&iref_vcm_n_ua"

* RESET
* Reset is asserted 20 ns into the P state of period 38, while the slave is
* shut, and must leave the element at zero before the next falling edge.
let itmp = 1
meas tran itmp find idiff at=1231n > /dev/null
if itmp eq 1
  echo "ERROR: current after reset not measured"
end
let reset_current_ua = 1e6*abs(itmp)
echo "reset_current_ua = $&reset_current_ua"
.endc
.end
