* ladder as the sign-off tool hands it over, for the pin capacitance bench
.param wire = 6f
.subckt ladder RFIN VRF BASE GND cc=3p l1=2.8n lg=0.8n
Cpad RFIN GND 23f
Cwire RFIN GND {wire}
xcc RFIN LAD cap_cmim w=44.67u l=44.67u
Cplate LAD GND 20f
xl1 LAD VRF GND inductor l={l1}
xlg LAD BASE GND inductor l={lg}
.ends ladder
