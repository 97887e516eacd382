* javrik_detector
.subckt javrik_detector RFIN VBED PRE_G PD VE VDDA VSS

* input coupling, top plate on VG
XCC VG RFIN cap_cmim w=20u l=20u   ; 0.6 pF, divider loss under 1 dB against the gate

* gate bias
* The bias element with VBED's diode drains the charge that M_ED's gate-drain
* capacitance couples onto VG at the end of a strong one in about 0.5 us at
* slow_cold, well before the next bit's late sample.
XRB VBED VG VSS rhigh w=0.5u l=46.2u   ; about 150 kohm, linear over the carrier and free of gate tunnelling
XMPG VBED PRE_G VG VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum size, its charge on VG reaches VE times g_m R_L

* detector and load
* M_ED leaks about 0.2 uA at fast_hot with VG at VSS, because VBED is only
* 80 mV there, so a header on the load opens the path in power-down.
XMED VE VG VSS VSS sg13_lv_nmos w=20u l=1u ng=20   ; 1.4 to 1.75 uA over the corners, weak inversion
XMH VTOP PD VDDA VDDA sg13_lv_pmos w=2u l=0.5u       ; 3.5 kohm when on, 2 percent of R_L
XRL VTOP VE VSS rhigh w=0.5u l=55.5u                ; 180 kohm
XCE VE VSS cap_cmim w=18.26u l=18.26u               ; 0.5 pF, R_L C_E 0.09 us, tau_E 0.135 us with parasitics at tt
.ends javrik_detector
