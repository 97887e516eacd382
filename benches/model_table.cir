* model: M_ED's drain current over VBED plus and minus 200 mV at a set of drain voltages

* The load's supply is tied to the drain, so R_L carries no current and the drain
* source reads M_ED alone. PRE_G holds VG at the swept VBED.
.param drain=0.5
VGATE VBEDS 0 {vbed_level}
VDRAIN DN 0 {drain}
VPG PREG 0 {vdd}
VPD PD 0 0
XDET 0 VBEDS PREG PD DN DN 0 javrik_detector

.csparam low={vbed_level-0.2}
.csparam high={vbed_level+0.2001}
.csparam silence={ve_level}
.csparam top={vdd}

.control
set wr_singlescale
set appendwrite
compose drains values 0.005 0.01 0.02 0.03 0.04 0.06 0.08 0.1 0.13 0.16 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
let index = 0
while index < length(drains) + 2
  let drain = drains[0]
  if index < length(drains)
    let drain = drains[index]
  end
  if index = length(drains)
    let drain = silence
  end
  if index = length(drains) + 1
    let drain = top
  end
  if drain < top - 0.001 | index >= length(drains)
    alterparam drain = $&drain
    reset
    dc vgate $&low $&high 5m
    let level = v(dn)
    let gate = v(xdet.vg)
    let current = -i(vdrain)
    wrdata model_table.txt level gate current
  end
  let index = index + 1
end
.endc
