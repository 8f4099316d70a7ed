* thrim_trim: clamped logic rail, undervoltage lockout, EN input and select-line level shifters
.subckt thrim_trim VIN VSS VREF EN G4 G3 G2 G1 G0 RAIL ENA ENB S4 S3 S2 S1 S0 SB4 SB3 SB2 SB1 SB0

* Rail switch, a mirror of the pg diode with W/L 8 against 0.075, so it passes 107 times the
* diode's current: 0.45 uA idle at 3.3 V, about 5 uA at most
xmsw RAIL pg VIN VIN sg13_hv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xmsd pg pg VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Reference, 150 nA a branch at tt and 125 to 180 nA over the corners: mrc and mrd in weak
* inversion (gm/ID 16 and 25, K = 8), mrr a triode resistor gated by RAIL
xmra pb pb RAIL RAIL sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrb nb pb RAIL RAIL sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrc nb nb VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrd pb nb rs VSS sg13_hv_nmos w=32u l=8u ng=8 as=6.12p ad=6.12p ps=37.6u pd=37.6u
xmrr rs RAIL VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Start-up. While VIN - RAIL exceeds a threshold, mbk lifts st, which pulls pg down and
* starts the reference; msb holds st low once the reference runs (mbk leaves 40 nA at most)
xmbk st RAIL VIN VIN sg13_hv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsb st nb VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsc pb st VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbt pg st VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Clamp detector. md1 and md2 run near their zero-temperature-coefficient bias (gm/ID 3,
* 150 nA at 2.7 V), so the clamp moves little between ss -40 C and ff 105 C. The rail settles
* where the mirrored detector current equals the reference copy in mpd.
xmd1 dn dn RAIL RAIL sg13_hv_pmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd2 dn dn VSS VSS sg13_hv_nmos w=0.15u l=36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmm y dn VSS VSS sg13_hv_nmos w=0.15u l=36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmy y y VIN VIN sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu pg y VIN VIN sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd pg nb VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Rail reservoir, 4 pF: a select edge into 150 fF dips RAIL by about 0.2 V
xcrail RAIL VSS cap_cmim w=51.6u l=51.6u

* Undervoltage lockout divider, 9.2 Mohm of rhigh in 50 um units (0.36 uA at 3.3 V). ruv3 is
* shorted while held, so uv reaches VREF at 0.6 V * 60 / 25 = 1.44 V on the way up and at
* 0.6 V * 62 / 27 = 1.38 V on the way down. Both follow the resistor ratio, not the thresholds.
xruv1 VIN uv VSS rhigh w=0.5u l=1750u
xruv2 uv uvx VSS rhigh w=0.5u l=1250u
xruv3 uvx VSS VSS rhigh w=0.5u l=100u
* A few kohm at 1.4 V, small against ruv3's 0.3 Mohm. The gate is okb, not uvb, because with uvb
* ngspice stopped at the flip (time step too small) in the stress bench and on slow ramps.
xmuvh uvx okb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparator, uv against VREF. The tail copies the reference branch (150 nA at 2.7 V, about 40 nA
* near the thresholds at tt). The wide pair runs in weak inversion, so its common source stays low
* enough to compare at the hold threshold at slow_cold.
xmuvt uvt pb RAIL RAIL sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmuva uvo VREF uvt uvt sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmuvb uvd uv uvt uvt sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmuvd uvd uvd VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmuvm uvo uvd VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 7% of the reference, so a tail starved of headroom reads as low VIN
xmuvs uvo nb VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* uvb falls once VIN is high enough. xmuvq has twice the mirror's W/L against a pull-up of half
* the reference, and the capacitor lifts uvb with RAIL before the reference runs.
xmuvq uvb uvo VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmuvp uvb pb RAIL RAIL sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcuvb RAIL uvb cap_cmim w=2.5u l=2.5u

* ok for the EN gate and okb for the hysteresis switch, small inverters that drive one gate each
xmokn ok uvb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmokp ok uvb RAIL RAIL sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmobn okb ok VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmobp okb ok RAIL RAIL sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* EN input. The pass device's gate at RAIL keeps every gate below 3.3 V with EN at VIN;
* mek restores enl to RAIL. An open EN pin is pulled low by a copy of the reference current.
xmenpd EN nb VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmenp enl RAIL EN VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmek enl ENB RAIL RAIL sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Low-threshold first gate, since enl reaches only RAIL - Vth at VIN = 1.8 V. It is a NAND with
* the lockout's ok, so ENB stays high while VIN is low; men1s is wide to keep the stack strong.
xmen1n ENB enl en1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmen1s en1 ok VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmen1p ENB enl RAIL RAIL sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmen1q ENB ok RAIL RAIL sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2n ENA ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2p ENA ENB RAIL RAIL sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Level shifters
xls4 RAIL VSS pb G4 S4 SB4 thrim_shift
xls3 RAIL VSS pb G3 S3 SB3 thrim_shift
xls2 RAIL VSS pb G2 S2 SB2 thrim_shift
xls1 RAIL VSS pb G1 S1 SB1 thrim_shift
xls0 RAIL VSS pb G0 S0 SB0 thrim_shift
.ends thrim_trim

* One select line: an NMOS input against a current-limited pull-up, then rail inverters.
* G low leaves a at RAIL, so S is low and SB high with G unpowered.
.subckt thrim_shift RAIL VSS PB G S SB

* Input against a copy of the reference current (150 nA at 2.7 V, only while G is high)
xmin a G VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpu a PB RAIL RAIL sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* a follows RAIL up while the reference is still off, so the line powers up low
xca RAIL a cap_cmim w=2.5u l=2.5u

* Rail inverters; the last two drive up to 16 tree gates in about 10 ns
xm1n b a VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1p b a RAIL RAIL sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2n SB b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2p SB b RAIL RAIL sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3n S SB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3p S SB RAIL RAIL sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends thrim_shift
