quadsine bias_start: bias cell from EN and from supply ramps to 90% of its settled output currents

* supply through 3 ohm, flat or ramped from 0 V
.param flat=1 tramp=1u tenable=5u tedge=10n
vsup vdd_src 0 pwl(0 {vdd * flat} {tramp} {vdd})
rsup vdd_src vdd 3
vss vss 0 0

* EN through 1 kOhm, stepped or tied high
ven en_src vdd_src pwl(0 {-vdd * flat} {tenable} {-vdd * flat} {tenable + tedge} 0)
ren en_src en 1k

* bias cell, outputs into their users' diodes
xbias vdd vss en bias_ok ibexp ibdet ibpi ibcm ibf bias
vmdet ibdet ldet 0
vmpi ibpi lpi 0
vmcm ibcm lcm 0
xldet ldet ldet vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlpi lpi lpi vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcm lcm lcm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ibexp and ibf into diodes standing for the converter's Q1 (Nx=8), whose
* Vbe sets both nodes, with its compensation and base-line capacitors.
* The converter itself stopped the slow ramps with 'timestep too small' at
* its Q1 at tt and ff_hot, the 10 ms ramp even at a 2 us step.
vmexp ibexp lexp 0
vmf ibf lf 0
xqexp lexp lexp vss vss npn13G2 Nx=8 selft=0
xcexp lexp vss cap_cmim w=18u l=18u
xqf lf lf vss vss npn13G2 Nx=8 selft=0
xcf lf vss cap_cmim w=25.8u l=25.8u

* bias_ok load, estimated gates and wire
cok bias_ok vss 20f

.save i(vmdet) i(vmpi) i(vmcm) i(vmexp) i(vmf) v(bias_ok) v(vdd)

.option method=gear reltol=1e-4 abstol=1e-11 trtol=1
.control
* the EN step comes at 5 us on the flat supply, the ramps have EN tied high.
* A ramp's time counts from the end of the ramp, where the supply reaches
* its final value. Values that outlive a run are kept with set, since a let
* vector made after a tran belongs to that run's plot.
set ntp = 0
foreach ramp 0 10u 1m 10m
  if $ramp = 0
    alterparam flat = 1
    alterparam tramp = 1u
    set tref = 5u
    set tmax = 50n
    set label = "en step"
    set refname = "the step"
  else
    alterparam flat = 0
    alterparam tramp = $ramp
    set tref = $ramp
    let step = $ramp / 200
    set tmax = "$&step"
    set label = "$ramp supply ramp"
    set refname = "the end of the ramp"
  end
  let stop = $tref + 100u
  set tstop = "$&stop"
  reset
  tran $tmax $tstop 0 $tmax
  let tref = $tref
  let last = length(time) - 1
  let tend = time[last]
  let tprev = tend - 50u
  let n = $ntp + length(time)
  set ntp = "$&n"

  * currents at the end, settled within 1% over 50 us
  let settled = 1
  let iend = vector(5) * 0
  let k = 0
  foreach out vmdet vmpi vmcm vmexp vmf
    let iout = i($out)
    let ilast = iout[last]
    meas tran iprev find iout at=$&tprev
    if abs(iprev - ilast) gt 0.01 * abs(ilast)
      let settled = 0
    end
    let iend[k] = ilast * 1e6
    let k = k + 1
  end
  let idet_ua = iend[0]
  let ipi_ua = iend[1]
  let icm_ua = iend[2]
  let iexp_ua = iend[3]
  let if_ua = iend[4]
  set currents = "$&idet_ua, $&ipi_ua, $&icm_ua, $&iexp_ua, $&if_ua"

  * a dead core carries leakage only, and a ramp that leaves the core
  * elsewhere than the EN step did has not started it
  let live = settled
  if idet_ua lt 0.2
    let live = 0
  end
  if $ramp = 0
    set idet_en = "$&idet_ua"
  else
    if abs(idet_ua - $idet_en) gt 0.02 * $idet_en
      let live = 0
    end
  end

  * 90% point, the latest output
  let t90 = 0
  if live
    foreach out vmdet vmpi vmcm vmexp vmf
      let iout = i($out)
      let level = 0.9 * iout[last]
      let below = iout lt level
      if vecmax(below) gt 0
        meas tran tcross when iout=$&level cross=LAST
        if tcross gt t90
          let t90 = tcross
        end
      end
    end
    meas tran v90 find v(vdd) at=$&t90
  end

  * bias_ok's last rise
  let vok = v(bias_ok)
  let half = v(vdd)[last] / 2
  let okhigh = vok[last] gt half
  set okinfo = "bias_ok low at the end"
  if okhigh
    meas tran tok when vok=$&half cross=LAST
    let ok_us = (tok - t90) * 1e6
    set okinfo = "bias_ok high at the end"
    if live
      set okinfo = "bias_ok at $&ok_us us from that point"
    end
  end

  * a start-up that does not get there prints the whole run after its start
  * point, a lower bound that fails the row. A run that stopped short
  * prints no time.
  let complete = tend gt 0.999999 * $tstop
  if complete
    if live
      let t_us = 0
      if t90 gt tref
        let t_us = (t90 - tref) * 1e6
      end
      let t90_us = (t90 - tref) * 1e6
      echo "* $label: 90% at $&t90_us us from $refname, supply $&v90 V there, $okinfo, settled at $currents uA (ibdet, ibpi, ibcm, ibexp, ibf)"
      echo "t_us = $&t_us"
      if okhigh
        echo "bias_ok_us = $&ok_us"
      end
    else
      let t_us = (tend - tref) * 1e6
      echo "* $label: no live current by the end of the run, $currents uA (ibdet, ibpi, ibcm, ibexp, ibf) at the end, $okinfo"
      echo "t_us = $&t_us"
    end
  else
    echo "* $label: the run stopped at $&tend s"
  end
end
echo "* accepted timepoints: $ntp"
.endc
.end
