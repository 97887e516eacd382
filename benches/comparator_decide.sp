* comparator decisions at +10 mV and -10 mV of INP - INN
* The latch nodes hold a few fC, far below the default chgtol, so their time steps had no
* truncation control and the SR latch could flip between two time points.
.option chgtol=1e-17

* The preamp's outputs sit 0.31 V (tt), 0.40 V (slow_cold) and 0.22 V (fast_hot) below
* VDDA. The bench takes 0.45 V at every corner, below all three, because the tail stack
* then has the least headroom.
.param cm={vdd-0.45} half=5m

* Through the preamp's gain (18.7 at fast_hot) 10 mV here is 0.53 mV at VBASE - VE, a fifth
* of the offset budget. At 2 mV the decisions alternate whatever the input at tt and
* fast_hot, because the SR latch loads SB and RB by its own state.

* supply, power-down released at 2 us, clock from 3.75 us
VDDA VDDA 0 {vdd}
VPD PDS 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
RPD PDS PD 1k
VCK CKS 0 pulse(0 {vdd} 3.75u 20n 20n 1.23u 2.5u)
RCK CKS CLK 1k

* inputs
* Both inputs see the preamp's OUTP source of 3.9 Mohm and 20 fF. Kickback is then common
* mode, and what is left shows the layout's own asymmetry. Each level is set 1 us before
* its rising clock edge.
* Decisions in order: 1 0 0 1 1 0 1 0 0 1
VINP INPS 0 pwl(0 {cm+half} 5.25u {cm+half} 5.27u {cm-half} 7.75u {cm-half} 7.77u {cm-half}
+ 10.25u {cm-half} 10.27u {cm+half} 12.75u {cm+half} 12.77u {cm+half} 15.25u {cm+half}
+ 15.27u {cm-half} 17.75u {cm-half} 17.77u {cm+half} 20.25u {cm+half} 20.27u {cm-half}
+ 22.75u {cm-half} 22.77u {cm-half} 25.25u {cm-half} 25.27u {cm+half})
VINN INNS 0 pwl(0 {cm-half} 5.25u {cm-half} 5.27u {cm+half} 7.75u {cm+half} 7.77u {cm+half}
+ 10.25u {cm+half} 10.27u {cm-half} 12.75u {cm-half} 12.77u {cm-half} 15.25u {cm-half}
+ 15.27u {cm+half} 17.75u {cm+half} 17.77u {cm-half} 20.25u {cm-half} 20.27u {cm+half}
+ 22.75u {cm+half} 22.77u {cm+half} 25.25u {cm+half} 25.27u {cm-half})
RINP INPS INP 3.9meg
CINP INP 0 20f
RINN INNS INN 3.9meg
CINN INN 0 20f

XCMP INP INN CLK PD D VDDA 0 javrik_comparator

* wire loads, and the logic's flop on D
CWCLK CLK 0 5f
CWPD PD 0 5f
CWD D 0 10f

.control
save v(d) v(clk) v(vdda)
tran 1n 29u

* decision count
* D is read 0.1 us before each next rising edge, so it must also have held through the low phase
let wrong = 0
let index = 0
let supply = v(vdda)[0]
let high = 0.8*supply
let low = 0.2*supply

* a failed measure leaves level at mid-supply, which counts as wrong either way
foreach expected 1 0 0 1 1 0 1 0 0 1
  let level = 0.5*supply
  let moment = 6.15u + index*2.5u
  meas tran level find v(d) at=$&moment
  if $expected = 1
    if level < high
      let wrong = wrong + 1
    end
  else
    if level > low
      let wrong = wrong + 1
    end
  end
  let index = index + 1
end
echo "decisions = $&index"
echo "wrong_decisions = $&wrong"
.endc
.end
