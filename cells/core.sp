.subckt core VCC VEE VEEREF VEECAP IREF HB VBIAS VRF BASE EMIT OUT PEAK EN REFPIN

* GAIN STAGE
* Q1 is 50 emitter units in ten instances so that mismatch averages and Cmu
* stays near 60 fF. It runs at 6.7 mA, 0.13 mA a unit.
xq1a X BASE EMIT VEE npn13G2 Nx=5
xq1b X BASE EMIT VEE npn13G2 Nx=5
xq1c X BASE EMIT VEE npn13G2 Nx=5
xq1d X BASE EMIT VEE npn13G2 Nx=5
xq1e X BASE EMIT VEE npn13G2 Nx=5
xq1f X BASE EMIT VEE npn13G2 Nx=5
xq1g X BASE EMIT VEE npn13G2 Nx=5
xq1h X BASE EMIT VEE npn13G2 Nx=5
xq1i X BASE EMIT VEE npn13G2 Nx=5
xq1j X BASE EMIT VEE npn13G2 Nx=5
* Cex tops the input capacitance up to about 0.7 pF, which with Le = 0.15 nH
* puts the real part of the base impedance near 50 ohm (0.44 pF)
xcex BASE EMIT cap_cmim w=17u l=17u
* One Q2 instance keeps the capacitance on OUT low (0.7 mA a unit)
xq2 OUT VCAS X VEE npn13G2 Nx=10

* LOAD
* 20 ohm, 12 um wide for 8.8 mA at fast_hot
xrl PEAK VCC VEE rppd w=14u l=0.81u

* OUTPUT DAMPING
* Ground inductance moves the Q2 base with the load current, and Q2 turns that
* into collector current through the X capacitance, a negative output
* resistance above 20 GHz. 166 ohm in series with 50 fF damps it out of band.
* With the drawn OUT route and the core's ground carried, 100 ohm left K with
* 50 pH of ground at 0.98 at fast_hot. 166 ohm gives 1.27 for 0.09 dB of S21.
xrdamp OUT ODAMP VEE rppd w=1.2u l=0.5u
xcdamp ODAMP VEE cap_cmim w=5.8u l=5.8u

* CASCODE BIAS
* VCAS = VBE + 0.67 (VCC - VBE) from a 4.5k over 9.1k divider with a diode in
* its lower leg, so both VCE follow VBE over temperature. About 120 uA.
* xmptop and xmncas open the divider while EN is low, and close it as soon as
* EN is high, whether the reference flows or not, so that VCAS follows the
* supply and Q2 holds X at VCAS less a VBE (design notes, "Supply ramp with
* EN high"). Their 0.35k and 0.18k on, and the keep-alive's current into
* VCAS, are taken out of xrtop and xrbot, so VCAS stays at 1.904 V at tt.
xmptop CTOP ENB VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2
xrtop CTOP VCAS VEE rppd w=0.5u l=7.72u
xrbot VCAS VD VEE rppd w=0.5u l=16.48u
xqcas VD VD CASE VEE npn13G2 Nx=1
xmncas CASE RUN VEE VEE sg13_hv_nmos w=10u l=0.45u
* Two 5 pF cells
xccas1 VCAS VEECAP cap_cmim w=58u l=58u
xccas2 VCAS VEECAP cap_cmim w=58u l=58u

* KEEP-ALIVE
* With xmncas off, xrkeep (260k) and xrkeepb (430k) run about 2.6 uA through
* xrbot and xqcas. VCAS then follows VBE as the main divider does and sits
* about 75 mV under its active value, which the divider makes up during the
* dead time of a wake-up. 88 um rather than 81 um keeps X under 1.41 V in
* power-down at fast_hot. The current is set by the 12 pF, which it charges
* with a time constant under 3 us after a supply ramp.
xrkeep VCC VCAS VEE rhigh w=0.5u l=88u
xrkeepb CASE VEE VEE rhigh w=0.5u l=145.5u
* X HOLD
* Until Q1 conducts, X is held near VCC/2 by two 680k legs, so Q1 and Q2
* both see about 1.3 V at 2.625 V whatever VCAS does, also while the supply
* rises. Q2 still carries what the lower leg sinks beyond the upper one. While
* EN is high, xmnwake shorts most of the lower leg, and its 10 uA absorbs
* the charge that Q1's Cmu couples into X as the base rises before Q1
* conducts. The divider is then on, so Q2 sets X at VCAS less a VBE.
xmnbleed X LOWB BLEED VEE sg13_hv_nmos w=0.5u l=0.45u
xrbleed BLEED TAP VEE rhigh w=0.5u l=44u
xrbleedb TAP VEE VEE rhigh w=0.5u l=184u
xmnwake TAP EN VEE VEE sg13_hv_nmos w=0.5u l=0.45u
xmnxt XT LOWB X VEE sg13_hv_nmos w=0.5u l=0.45u
xrxt VCC XT VEE rhigh w=0.5u l=228u

* BIAS MIRROR
* Qref is five units against the 50 of Q1, K = 10
xqd IREF IREF QC VEE npn13G2 Nx=1
* Each Qref has its own emitter and its own 21 ohm, two 42.5 ohm strips in
* parallel beside it, so no emitter wiring is shared. Their 4.25 ohm in all
* and the Kelvin return's 0.9 ohm, against K times Le's series resistance and
* the EMIT route (5.7 ohm), hold the ratio at 10.1 with every wiring estimate,
* which keeps both the ratio row and the Q1 current row clear of their limits.
* Separate emitters also keep the five units apart in the extraction, so their
* mismatch averages.
xqr1 QC REFB REFE VEE npn13G2 Nx=1
xqr2 QC REFB REFE2 VEE npn13G2 Nx=1
xqr3 QC REFB REFE3 VEE npn13G2 Nx=1
xqr4 QC REFB REFE4 VEE npn13G2 Nx=1
xqr5 QC REFB REFE5 VEE npn13G2 Nx=1
xre1a REFE VEEREF VEE rppd w=5.26u l=0.59u
xre1b REFE VEEREF VEE rppd w=5.26u l=0.59u
xre2a REFE2 VEEREF VEE rppd w=5.26u l=0.59u
xre2b REFE2 VEEREF VEE rppd w=5.26u l=0.59u
xre3a REFE3 VEEREF VEE rppd w=5.26u l=0.59u
xre3b REFE3 VEEREF VEE rppd w=5.26u l=0.59u
xre4a REFE4 VEEREF VEE rppd w=5.26u l=0.59u
xre4b REFE4 VEEREF VEE rppd w=5.26u l=0.59u
xre5a REFE5 VEEREF VEE rppd w=5.26u l=0.59u
xre5b REFE5 VEEREF VEE rppd w=5.26u l=0.59u
* Qh supplies the base currents. The 10k in its collector drops 0.4 to 0.8 V
* to keep its VCE under 1.5 V, because VCAS cannot carry its current. xmpqh
* opens it in power-down, and its 0.7k on at 50 uA takes 35 mV more off Qh.
xmpqh QHT RUNB VCC VCC sg13_hv_pmos w=10u l=0.45u
xrqh QHT QHC VEE rppd w=0.5u l=19.2u
* Two diodes clamp QHC at 2 VBE, so that Qh sees about one VBE when its
* current stops before RUNB has turned the feed off and the hold on
xqhca QHC QHC QHM VEE npn13G2 Nx=1
xqhcb QHM QHM VEE VEE npn13G2 Nx=1
xqh QHC HB VBIAS VEE npn13G2 Nx=1
* 21k pull-down for a 40 uA standing current in Qh
xrpd VBIAS VEE VEE rppd w=0.5u l=40u
* Riso = 200 ohm to the decoupled VRF and 10 Riso in the Qref base line, so the
* base-current drops match
xriso VBIAS VRF VEE rppd w=1u l=0.5u
xrisok VBIAS REFB VEE rppd w=0.5u l=3.6u
* 2 pF dominant pole of the helper loop
xccomp IREF VEECAP cap_cmim w=36.5u l=36.5u

* ENABLE
* A floating EN reads low through xmpd, a 40 um long nMOS that sinks about
* 2.3 uA while EN is high. One small inverter drives the ENB gates.
xmpd EN VCC VEE VEE sg13_hv_nmos w=0.5u l=40u
xmninv ENB EN VEE VEE sg13_hv_nmos w=1u l=0.45u
xmpinv ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u

* REFERENCE SWITCH
* Opens the reference's path in power-down, so the chip's reference drops out
* and draws only leakage. It sits ahead of the Qh base tie, which is outside
* the core.
xmpref REFPIN ENB IREF VCC sg13_hv_pmos w=100u l=0.45u ng=10

* REFERENCE SENSE
* RUNB falls only while EN is high and the reference actually flows: IREF
* sits under 0.5 V without it and at 1.44 to 1.71 V with it, and the NAND
* trips at 1.13 to 1.27 V. Qh's collector feed and its hold change on RUNB,
* so Qh is fed only once it conducts. EN low lifts RUNB at once, ahead of
* IREF's fall.
xmnsense RUNB IREF SENSE VEE sg13_hv_nmos w=0.5u l=3u
xmnsenen SENSE EN VEE VEE sg13_hv_nmos w=1u l=0.45u
xmpsense RUNB IREF VCC VCC sg13_hv_pmos w=1u l=2u
xmpsenen RUNB EN VCC VCC sg13_hv_pmos w=1u l=0.45u
* RUN, from ENB, drives xmncas, so the divider's bottom switch follows its
* top switch on both edges
xmnrun RUN ENB VEE VEE sg13_hv_nmos w=1u l=0.45u
xmprun RUN ENB VCC VCC sg13_hv_pmos w=2u l=0.45u

* BIAS SENSE
* LOWB is high while VBIAS is low, so X is held until Q1 conducts
xmnvb LOWB VBIAS VEE VEE sg13_hv_nmos w=1u l=1u
xmpvb LOWB VBIAS VCC VCC sg13_hv_pmos w=0.5u l=20u

* POWER-DOWN HOLDS
* VBIAS falls to VEE in power-down, so QHC is pulled to VEE as well, or Qh
* would see the whole supply. IREF is held low so that the mirror stays off
* whatever the reference leaks. Both carry no current, so they are small.
xmnqhc QHC RUNB VEE VEE sg13_hv_nmos w=0.5u l=0.45u
xmnref IREF ENB VEE VEE sg13_hv_nmos w=1u l=0.45u

* DECOUPLING
* The cells in the columns left of the array return on their own VEECAP line,
* about 45 pH from Le's ground. Two 2 pF cells right of Q2 and the load sit on
* the core's VEE, 3 pH (VCAS) and 16 pH (VCC) from its exit, and hold the Q2
* base and the load supply above 20 GHz.
xcvcas VCAS VEE cap_cmim w=44u l=30.5u
xcvccn VCC VEE cap_cmim w=44u l=30.5u
* Three 5 pF cells on VRF and on VCC
xcrf1 VRF VEECAP cap_cmim w=58u l=58u
xcrf2 VRF VEECAP cap_cmim w=58u l=58u
xcrf3 VRF VEECAP cap_cmim w=58u l=58u
* 25 ohm in series with one VCC cell damps the supply bond wire against the
* 15 pF, which rang at 1.3 GHz with 60 ohm and a Q of 7
xrvccd VCC VCCD VEE rppd w=8u l=0.5u
xcvcc1 VCCD VEECAP cap_cmim w=58u l=58u
xcvcc2 VCC VEECAP cap_cmim w=58u l=58u
xcvcc3 VCC VEECAP cap_cmim w=58u l=58u
.ends core
