.subckt core VCC GND IREF HB VBIAS VRF BASE EMIT OUT PEAK

* GAIN STAGE
* Q1 is 50 emitter units in ten instances so that mismatch averages and Cmu
* stays near 60 fF. It runs at 7 mA, 0.14 mA a unit.
xq1a X BASE EMIT GND npn13G2 Nx=5
xq1b X BASE EMIT GND npn13G2 Nx=5
xq1c X BASE EMIT GND npn13G2 Nx=5
xq1d X BASE EMIT GND npn13G2 Nx=5
xq1e X BASE EMIT GND npn13G2 Nx=5
xq1f X BASE EMIT GND npn13G2 Nx=5
xq1g X BASE EMIT GND npn13G2 Nx=5
xq1h X BASE EMIT GND npn13G2 Nx=5
xq1i X BASE EMIT GND npn13G2 Nx=5
xq1j X BASE EMIT GND npn13G2 Nx=5
* Cex tops the input capacitance up to about 0.7 pF, which with Le = 0.15 nH
* puts the real part of the base impedance near 50 ohm (0.44 pF)
xcex BASE EMIT cap_cmim w=17u l=17u
* One Q2 instance keeps the capacitance on OUT low (0.7 mA a unit)
xq2 OUT VCAS X GND npn13G2 Nx=10

* LOAD
* 20 ohm, 12 um wide for 8.8 mA at fast_hot
xrl PEAK VCC GND rppd w=12u l=0.66u

* CASCODE BIAS
* VCAS = VBE + 0.67 (VCC - VBE) from a 4.5k over 9.1k divider with a diode in
* its lower leg, so both VCE follow VBE over temperature. About 120 uA.
xrtop VCC VCAS GND rppd w=0.5u l=8.4u
xrbot VCAS VD GND rppd w=0.5u l=17.2u
xqcas VD VD GND GND npn13G2 Nx=1
* Two 5 pF cells
xccas1 VCAS GND cap_cmim w=58u l=58u
xccas2 VCAS GND cap_cmim w=58u l=58u

* BIAS MIRROR
* Qref is five units against the 50 of Q1, K = 10
xqd IREF IREF QC GND npn13G2 Nx=1
xqr1 QC REFB REFE GND npn13G2 Nx=1
xqr2 QC REFB REFE GND npn13G2 Nx=1
xqr3 QC REFB REFE GND npn13G2 Nx=1
xqr4 QC REFB REFE GND npn13G2 Nx=1
xqr5 QC REFB REFE GND npn13G2 Nx=1
* Two 7.6 ohm strips, 3.8 ohm against the 4.7 ohm of K times the Le series
* resistance. The exact ratio gave 7.17 mA in Q1, and this trims it to 7.0 mA.
xre1 REFE GND GND rppd w=26.3u l=0.5u
xre2 REFE GND GND rppd w=26.3u l=0.5u
* Qh supplies the base currents. The 10k in its collector drops 0.4 to 0.8 V
* to keep its VCE under 1.5 V, because VCAS cannot carry its current.
xrqh VCC QHC GND rppd w=0.5u l=19.2u
xqh QHC HB VBIAS GND npn13G2 Nx=1
* 21k pull-down for a 40 uA standing current in Qh
xrpd VBIAS GND GND rppd w=0.5u l=40u
* Riso = 200 ohm to the decoupled VRF and 10 Riso in the Qref base line, so the
* base-current drops match
xriso VBIAS VRF GND rppd w=1u l=0.5u
xrisok VBIAS REFB GND rppd w=0.5u l=3.6u
* 2 pF dominant pole of the helper loop
xccomp IREF GND cap_cmim w=36.5u l=36.5u

* DECOUPLING
* Three 5 pF cells on VRF and on VCC
xcrf1 VRF GND cap_cmim w=58u l=58u
xcrf2 VRF GND cap_cmim w=58u l=58u
xcrf3 VRF GND cap_cmim w=58u l=58u
xcvcc1 VCC GND cap_cmim w=58u l=58u
xcvcc2 VCC GND cap_cmim w=58u l=58u
xcvcc3 VCC GND cap_cmim w=58u l=58u

* WIRE LOADS
* Estimates until the core is drawn and extracted
xwbase BASE GND cparasitic c=15f
xwemit EMIT GND cparasitic c=15f
xwout OUT GND cparasitic c=15f
xwvrf VRF GND cparasitic c=10f
.ends core
