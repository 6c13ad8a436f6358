Comparator threshold shift of t3 and t6 for each mismatch parameter of each device
.include $ROOT/cells/flash.sp

* ACCURACY
* At reltol 1e-4 a 5 mV threshold step of one device moved t6 by 3.45 mV up and 3.07 mV
* down. At 1e-5 the two read 3.055 and 3.055 mV, and a 10 mV step 6.117 mV.
.options reltol=1e-5

* SUPPLIES AND REFERENCES
vdd vdda 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
xladder vrefp vrefn tp3 tp2 tp1 tmid tn1 tn2 tn3 0 ladder

* CLOCK, RISING EDGES AT 1 NS AND 32.25 NS
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
rclk clksrc clk 50
xclkbuf clk clkc vdda 0 clkbuf
xtails 0 clkc 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=5 ; tails of the five comparators left out, as xtail

* RESET DELAY
* The stage of cells/flash.sp, with the reset gates of the five comparators left out as one
* device of 20 fingers. Update both with the reset devices or the stage. CLKD then rises 44 ps
* later than in the flash at tt.
xdn1 clkdb clkc 0 0 sg13_lv_nmos w=0.5u l=1.5u
xdp1 clkdb clkc vdda vdda sg13_lv_pmos w=1u l=1.5u
xdc clkdb 0 cap_cmim w=7.75u l=7.75u
xdn2 clkd clkdb 0 0 sg13_lv_nmos w=2u l=0.13u
xdp2 clkd clkdb vdda vdda sg13_lv_pmos w=4u l=0.13u
xresets vdda clkd vdda vdda sg13_lv_pmos w=2u l=0.5u m=20 ; reset gates of the five comparators left out, as xrs1
cwire clkd 0 20f

* INPUTS THROUGH 1 KOHM
* Each comparator has its own input, so both thresholds are searched in the same runs.
vd3 vd3 0 pwl(0 0 1n 0)
b3p i3ps 0 v = v(vcm) + 0.5*v(vd3)
b3n i3ns 0 v = v(vcm) - 0.5*v(vd3)
r3p i3ps i3p 1k
r3n i3ns i3n 1k
vd6 vd6 0 pwl(0 0.15 1n 0.15)
b6p i6ps 0 v = v(vcm) + 0.5*v(vd6)
b6n i6ns 0 v = v(vcm) - 0.5*v(vd6)
r6p i6ps i6p 1k
r6n i6ns i6n 1k

* COMPARATORS OF T3 AND T6, CHOP LOW
x3 i3p i3n tmid tmid clkc clkd 0 q3 q3b vdda 0 comparator
x6 i6p i6n tp3 tn3 clkc clkd 0 q6 q6b vdda 0 comparator
cl3 q3 0 10f
cl6 q6 0 10f

.control
save vdda x3.outp x3.outn x6.outp x6.outn

* SEARCH
* A run holds the input 50 mV under the threshold for the edge at 1 ns and tests one value
* at the edge at 32.25 ns, so every test follows a full low phase from a known state. A run
* that starts at the test edge reads thresholds up to 0.4 mV off, because the tail node
* then starts from its operating point. t3 and t6 are searched in the same runs, each on
* its own input, so every vector below has one entry a threshold.
let ts = 31.25n
let tedge = 32.25n
let tstop = tedge + 4.75n
let pts = vector(6)
let pts[2] = tedge - ts/2
let pts[4] = pts[2] + 100p
let nominal = vector(2)
let nominal[1] = 0.15
let centre = vector(2)
let tested = vector(2)
let low = vector(2)
let high = vector(2)
let final = vector(2)
let early = vector(2)
let late = vector(2)
let gainearly = vector(2)
let gainlate = vector(2)
let yearly = vector(2)
let ylate = vector(2)
let result = vector(2)
let done = vector(2)
let moved = vector(2)
let calibration = vector(4)
let calibration[0] = 0.3m
let calibration[1] = -0.3m
let calibration[2] = 3m
let calibration[3] = -3m
let stage = 0
let ran = 0
let count = 0
let going = 0
let index = 0
let original = 0
let changed = 0
let level = 0
let limit = 0
let value = 0
let change = 0
let candidate = 0
let linear = 0
let runs = 0
let unresolved = 0
let inconsistent = 0
let fail = 0

* Steps of each parameter, which the breakdown scales to the kit's sigma
let stepdelvto = 5m
let stepfactuo = 0.01
let stepw = 4n
let stepl = 2n
echo "step delvto $&stepdelvto"
echo "step factuo $&stepfactuo"
echo "step w $&stepw"
echo "step l $&stepl"

* Each model instance, as @n.x3.DEVICE[PARAMETER] reaches it
set devices = ( xtail.nsg13_lv_nmos xin1.nsg13_lv_nmos xin2.nsg13_lv_nmos xref1.nsg13_lv_nmos xref2.nsg13_lv_nmos xnl1.nsg13_lv_nmos xnl2.nsg13_lv_nmos xpl1.nsg13_lv_pmos xpl2.nsg13_lv_pmos xrs1.nsg13_lv_pmos xrs2.nsg13_lv_pmos xrs3.nsg13_lv_pmos xrs4.nsg13_lv_pmos xip1.nsg13_lv_pmos xin3.nsg13_lv_nmos xip2.nsg13_lv_pmos xin4.nsg13_lv_nmos xsp1.nsg13_lv_pmos xsp2.nsg13_lv_pmos xsn1.nsg13_lv_nmos xsn2.nsg13_lv_nmos xsp3.nsg13_lv_pmos xsp4.nsg13_lv_pmos xsn3.nsg13_lv_nmos xsn4.nsg13_lv_nmos xcb1.nsg13_lv_nmos xcb2.nsg13_lv_pmos xsw1.nsg13_lv_nmos xsw2.nsg13_lv_pmos xsw3.nsg13_lv_nmos xsw4.nsg13_lv_pmos xsw5.nsg13_lv_nmos xsw6.nsg13_lv_pmos xsw7.nsg13_lv_nmos xsw8.nsg13_lv_pmos xsw9.nsg13_lv_nmos xsw10.nsg13_lv_pmos xsw11.nsg13_lv_nmos xsw12.nsg13_lv_pmos xsw13.nsg13_lv_nmos xsw14.nsg13_lv_pmos xsw15.nsg13_lv_nmos xsw16.nsg13_lv_pmos )
set parameters = ( delvto factuo w l )
set passes = ( nominal $devices )

* The nominal pass bisects each threshold from +/-16 mV to 31 uV (stage 0), then runs 0.3 mV
* and 3 mV either side of it (stage 1). Those fix two instants after the test edge, where the
* input 0.3 mV or 3 mV over the threshold has opened the outputs by a tenth of the supply,
* and the gain from the input to the outputs' difference at each. Every search then steps by
* Newton on the late difference, or on the early one while the late one lies beyond its
* linear range, inside the bracket that the decisions leave, and ends at a step under 2 uV
* (stage 2). A shifted threshold is searched from the nominal one.
foreach pass $passes
  foreach parameter $parameters
    if index eq 0
      let stage = 0
      let low = nominal - 16m
      let high = nominal + 16m
    else
      let stage = 2
      let low = nominal - 8m
      let high = nominal + 8m
      let tested = nominal
      let original = @n.x3.{$pass}[{$parameter}]
      let changed = original + step$parameter
      alter @n.x3.{$pass}[{$parameter}] = $&changed
      alter @n.x6.{$pass}[{$parameter}] = $&changed
      let value = @n.x6.{$pass}[{$parameter}]
      if abs(value - changed) gt 1e-3*step$parameter
        echo "ERROR: $pass $parameter was not changed"
        let fail = 1
      end
    end
    let done = 0*done
    let count = 0
    let going = 1
    while going gt 0
      let ran = stage
      if ran eq 0
        let tested = (low + high)/2
      end
      if ran eq 1
        let tested = centre + calibration[count]
      end

      * RUN
      let pts[1] = tested[0] - 0.05
      let pts[3] = pts[1]
      let pts[5] = tested[0]
      alter @vd3[pwl] = pts
      let pts[1] = tested[1] - 0.05
      let pts[3] = pts[1]
      let pts[5] = tested[1]
      alter @vd6[pwl] = pts
      tran 0.25n $&tstop 0 0.5n
      let runs = runs + 1
      let level = 0.1*v(vdda)[0]
      let limit = 1.5*level
      let d3 = v(x3.outp) - v(x3.outn)
      let d6 = v(x6.outp) - v(x6.outn)
      let final[0] = d3[length(d3) - 1]
      let final[1] = d6[length(d6) - 1]
      if abs(final[0]) lt 5*level or abs(final[1]) lt 5*level
        let unresolved = unresolved + 1
      end
      if ran eq 1 and (count eq 0 or count eq 2)
        let value = -1
        meas tran value when d3=$&level rise=1 td=$&tedge > /dev/null
        let moved[0] = value
        let value = -1
        meas tran value when d6=$&level rise=1 td=$&tedge > /dev/null
        let moved[1] = value
        if moved[0] le tedge or moved[1] le tedge
          echo "ERROR: the outputs did not open by a tenth of the supply in the calibration"
          let fail = 1
        end
        if count eq 0
          let late = moved
        else
          let early = moved
        end
      end
      if ran eq 1 and (count eq 1 or count eq 3)
        if count eq 1
          let moved = late
        else
          let moved = early
        end
        let value = moved[0]
        meas tran value find d3 at=$&value > /dev/null
        let ylate[0] = value
        let value = moved[1]
        meas tran value find d6 at=$&value > /dev/null
        let ylate[1] = value
        if count eq 1
          let gainlate = (level - ylate)/0.6m
        else
          let gainearly = (level - ylate)/6m
        end
      end
      if ran eq 2
        let value = early[0]
        meas tran value find d3 at=$&value > /dev/null
        let yearly[0] = value
        let value = late[0]
        meas tran value find d3 at=$&value > /dev/null
        let ylate[0] = value
        let value = early[1]
        meas tran value find d6 at=$&value > /dev/null
        let yearly[1] = value
        let value = late[1]
        meas tran value find d6 at=$&value > /dev/null
        let ylate[1] = value
      end
      destroy all

      * NEXT VALUE
      if ran ne 1
        foreach j 0 1
          if final[$j] gt 0
            let high[$j] = tested[$j]
          else
            let low[$j] = tested[$j]
          end
        end
      end
      if ran eq 0 and count eq 9
        let centre = (low + high)/2
        let stage = 1
        let count = -1
      end
      if ran eq 1 and count eq 3
        let tested = centre
        let stage = 2
        let count = -1
      end
      if ran eq 2
        foreach j 0 1
          if done[$j] eq 0
            let linear = 1
            let change = 0
            if abs(ylate[$j]) lt limit
              let change = -ylate[$j]/gainlate[$j]
              if abs(ylate[$j]) gt 0.2*level and ylate[$j]*final[$j] lt 0
                let inconsistent = inconsistent + 1
              end
            else
              if abs(yearly[$j]) lt limit
                let change = -yearly[$j]/gainearly[$j]
              else
                let linear = 0
              end
            end
            let candidate = tested[$j] + change
            if linear eq 0 or candidate le low[$j] or candidate ge high[$j]
              let candidate = (low[$j] + high[$j])/2
              let linear = 0
            end
            if linear eq 1 and abs(change) lt 2u
              let done[$j] = 1
            end
            if high[$j] - low[$j] lt 4u
              let done[$j] = 1
            end
            let result[$j] = candidate
            let tested[$j] = candidate
          end
        end
        if done[0] eq 1 and done[1] eq 1
          let going = 0
        end
        if count ge 15 and going gt 0
          echo "ERROR: the search did not converge in pass $pass $parameter"
          let fail = 1
          let going = 0
        end
      end
      if fail ne 0
        let going = 0
      end
      let count = count + 1
    end

    * RESULT
    if index gt 0
      alter @n.x3.{$pass}[{$parameter}] = $&original
      alter @n.x6.{$pass}[{$parameter}] = $&original
    end
    if result[0] le nominal[0] - 7.9m or result[0] ge nominal[0] + 7.9m
      echo "ERROR: t3 lies outside its search window in pass $pass $parameter"
      let fail = 1
    end
    if result[1] le nominal[1] - 7.9m or result[1] ge nominal[1] + 7.9m
      echo "ERROR: t6 lies outside its search window in pass $pass $parameter"
      let fail = 1
    end
    if index eq 0
      let nominal = result
      let value = 1000*result[0]
      echo "thr_mv_t3 = $&value"
      let value = 1000*result[1]
      echo "thr_mv_t6 = $&value"
      let value = 1e9*(late[0] - tedge)
      echo "late_ns_t3 = $&value"
      let value = 1e-3*gainlate[0]
      echo "gain_late_t3 = $&value"
      let value = 1e-3*gainearly[0]
      echo "gain_early_t3 = $&value"
      break
    end
    let moved = 1000*(result - nominal)
    let value = moved[0]
    echo "shift t3 $pass $parameter $&value"
    let value = moved[1]
    echo "shift t6 $pass $parameter $&value"
  end
  let index = index + 1
end
echo "runs_count = $&runs"
echo "unresolved_count = $&unresolved"
echo "inconsistent_count = $&inconsistent"
if fail ne 0
  echo "ERROR: the breakdown is not complete"
end
.endc
.end
