* ladder as the sign-off tool hands it over, for the pin capacitance bench
.param wire = 6f
.subckt ladder RFIN VRF BASE VEE cc=3p l1=2.8n lg=0.8n
Cpad RFIN VEE 23f
Cwire RFIN VEE {wire}
xcc RFIN LAD cap_cmim w=44.67u l=44.67u
Cplate LAD VEE 20f
xl1 LAD VRF VEE inductor l={l1}
xlg LAD BASE VEE inductor l={lg}
.ends ladder
