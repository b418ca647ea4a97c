Derlo forward-body-bias well current

* integrator op-amp with R, C and the pin load; vg and the drive ideal
Xop vg sum tri_i ib ph phb enb vdd vss derlo_opamp
Xrc drv sum tri_i tri rst vss derlo_rc
Ctri tri 0 3p

* supplies, bias and control
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvg vg 0 {vdd/2}
Vdrv drv 0 0
Ib ib vss 2u
Venb enb 0 0
Vrst rst 0 0
Vph ph 0 0
Vphb phb 0 {vdd}

* DC-only servo on tri_i
.include benches/servo.spice
Xsv tri_i sum servo_shift

* Place the vertical PNP of each forward-biased p+ source (emitter on the source, base on its
* well, collector on the substrate), one a device, sized to its source diffusion (as = 4u*0.34u,
* ps = 2*(4u + 0.34u), as the kit's MOS computes them). The nets are reached by their names
* inside derlo_opamp, and a 0 V source on each source net counts the emitter current. The
* collector area stays at the kit's default because the wells are not drawn yet.
Vea xop.ma ea 0
Xqa1 vss xop.wla ea pnpMPA a=1.36p p=8.68u
Xqa2 vss xop.wla ea pnpMPA a=1.36p p=8.68u
Xqa3 vss xop.wla ea pnpMPA a=1.36p p=8.68u
Xqa4 vss xop.wla ea pnpMPA a=1.36p p=8.68u
Veb xop.mb eb 0
Xqb1 vss xop.wlb eb pnpMPA a=1.36p p=8.68u
Xqb2 vss xop.wlb eb pnpMPA a=1.36p p=8.68u
Xqb3 vss xop.wlb eb pnpMPA a=1.36p p=8.68u
Xqb4 vss xop.wlb eb pnpMPA a=1.36p p=8.68u
Veo1 xop.mo1 eo1 0
Xqo11 vss xop.wop eo1 pnpMPA a=1.36p p=8.68u
Xqo12 vss xop.wop eo1 pnpMPA a=1.36p p=8.68u
Veo2 xop.mo2 eo2 0
Xqo21 vss xop.wop eo2 pnpMPA a=1.36p p=8.68u
Xqo22 vss xop.wop eo2 pnpMPA a=1.36p p=8.68u
Veo3 xop.mo3 eo3 0
Xqo31 vss xop.wop eo3 pnpMPA a=1.36p p=8.68u
Xqo32 vss xop.wop eo3 pnpMPA a=1.36p p=8.68u
Veo4 xop.mo4 eo4 0
Xqo41 vss xop.wop eo4 pnpMPA a=1.36p p=8.68u
Xqo42 vss xop.wop eo4 pnpMPA a=1.36p p=8.68u

* sentinel for the operating points
Xsen sen servo_sentinel

.csparam vddv={vdd}
.control
* Lower gmin from 1e-12 to 1e-15 S, because at -40 C the wells are held by fA: the default
* across each PNP's well-to-substrate junction (2.4 pA) pulls the well about 210 mV further into
* forward bias at ss_cold. 1e-15 S still reads the -40 C wells about 70 mV more forward than
* 1e-18 S does, but the drawn op-amp's operating point fails at -40 C below 1e-15 S; at 125 C the
* wells move by about 1 mV.
option gmin=1e-15
set bad = 0
set servo_off = 0
set errmax = 0
set servo_node = tri_i
set pctworst = 0
set wlaleast = 1e6
set wlbleast = 1e6
set wopleast = 1e6

foreach drs 0 1
  * set the drive state
  let drvv = $drs*vddv
  alter vdrv dc = $&drvv

  foreach fr 0.2 0.5 0.8
    * hold tri_i at the level
    let servo_target = $fr*vddv
    let servo_level = servo_target - vddv/2
    set servo_where = "drv=$drs level $fr VDD"
.include benches/servo_hold.spice

    * emitter current against the op-amp's 2 uA bias, each well
    * Every forward-biased array carries more than the bias current (3, 3 and 8 uA on the
    * schematic, read by device name), so this share bounds each array's own from above. The
    * device names do not survive extraction, which renumbers the devices.
    let pla = 100*abs(i(vea))/2u
    let plb = 100*abs(i(veb))/2u
    let pop = 100*abs(i(veo1) + i(veo2) + i(veo3) + i(veo4))/2u

    * well voltage against its highest source
    let wla = 1000*(v(xop.wla) - v(xop.ma))
    let wlb = 1000*(v(xop.wlb) - v(xop.mb))
    let mo = v(xop.mo1)
    if v(xop.mo2) > mo
      let mo = v(xop.mo2)
    end
    if v(xop.mo3) > mo
      let mo = v(xop.mo3)
    end
    if v(xop.mo4) > mo
      let mo = v(xop.mo4)
    end
    let wop = 1000*(v(xop.wop) - mo)
    echo point drv=$drs level $fr VDD: wla $&pla % at $&wla mV, wlb $&plb % at $&wlb mV, wop $&pop % at $&wop mV
    echo level within $servo_errv V

    * refuse a well that is not below its sources
    * An inner net that the netlist lacks becomes a new node that only its PNP touches, whose
    * emitter then floats up to its well: the share reads small and the well sits at or above
    * its "source". Every protected well is forward-biased by design, so 10 mV short of that
    * voids the point.
    if wla > -10 | wlb > -10 | wop > -10
      echo ERROR: a well is not below its sources at drv=$drs level $fr VDD: an inner net is not reached
      set bad = 1
    end

    * keep the worst share and the most forward well voltages
    if pla > $pctworst
      set pctworst = "$&pla"
    end
    if plb > $pctworst
      set pctworst = "$&plb"
    end
    if pop > $pctworst
      set pctworst = "$&pop"
    end
    if wla < $wlaleast
      set wlaleast = "$&wla"
    end
    if wlb < $wlbleast
      set wlbleast = "$&wlb"
    end
    if wop < $wopleast
      set wopleast = "$&wop"
    end
    destroy all
  end
end

* report
if $bad = 0
  let errmv = $errmax*1000
  echo "level_err_mv = $&errmv"
  if $servo_off = 1
    echo no well figures from this bench because tri_i was not held at a level
  else
    echo "diode_pct = $pctworst"
    echo "wla_mv = $wlaleast"
    echo "wlb_mv = $wlbleast"
    echo "wop_mv = $wopleast"
  end
end
.endc
.end
