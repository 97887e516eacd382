* javrik_afe
* wire loads on the nets between blocks are estimates, the blocks' own come from extraction

.subckt javrik_front RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA VSS
XBIAS IBIAS PD VBED VBT VDDA VSS javrik_bias
XDET RFIN VBED PRE_G PD VE VDDA VSS javrik_detector
XAVG VE PRE_A VBASE VDDA VSS javrik_averager
XPRE VE VBASE VBT PD OUTP OUTN VDDA VSS javrik_preamp

* wire loads
CWVBED VBED VSS 10f
CWVBT VBT VSS 10f
CWVE VE VSS 15f
CWVBASE VBASE VSS 10f
CWOUTP OUTP VSS 5f
CWOUTN OUTN VSS 5f
.ends javrik_front

.subckt javrik_afe RFIN IBIAS CLK PD PRE_G PRE_A D VDDA VSS
XFRONT RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA VSS javrik_front
XCMP OUTP OUTN CLK PD D VDDA VSS javrik_comparator

* wire loads
CWD D VSS 5f
CWCLK CLK VSS 5f
.ends javrik_afe
