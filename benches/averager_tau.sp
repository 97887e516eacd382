* averager time constant tau_A from a small step of VE with PRE_A low
.param level={vdd-0.27} step=-30m
.param release=10u onset=30u finish=330u
.csparam onset={onset}
.csparam finish={finish}

* supply and PRE_A
VDDA VDDA 0 {vdd}
VPA PAS 0 pwl(0 {vdd} {release} {vdd} {release+20n} 0)
RPA PAS PRE_A 1k

* VE behind the detector load and its filter capacitor
* The load is the kit's rhigh, so the source impedance follows the corner as R_L does.
VVE VES 0 pwl(0 {level} {onset} {level} {onset+50n} {level+step})
XRL VES VE 0 rhigh w=0.5u l=55.5u
XCE VE 0 cap_cmim w=18.26u l=18.26u

* averager
XAVG VE PRE_A VBASE VDDA 0 javrik_averager

* preamp input pair as the load, at its own tail current and near its drain levels
* The pair alone stands in for the preamp, so that this row needs no other drawn block.
XLOADP OUTP VE TAIL 0 sg13_lv_nmos w=13u l=2u ng=13
XLOADN OUTN VBASE TAIL 0 sg13_lv_nmos w=9u l=2u ng=9
ITAIL TAIL 0 0.3u
VOUTP OUTP 0 {vdd-0.35}
VOUTN OUTN 0 {vdd-0.35}
CWVBASE VBASE 0 10f

.control
save v(ve) v(vbase)
tran 1u $&finish

* 63 percent of the step, each level taken from the node itself
* The sentinel stays negative when the crossing is missed, so a lost measure fails the row.
let crossing = -1
meas tran before find v(vbase) at=$&onset
meas tran input_before find v(ve) at=$&onset
meas tran input_after find v(ve) at=$&finish
let target = before + 0.632*(input_after - input_before)
meas tran crossing when v(vbase)=$&target fall=1 from=$&onset
let tau = (crossing - onset)*1e6
if crossing < 0
  let tau = -1
end
echo "tau_a_us = $&tau"
.endc
.end
