* thrim_ea: folded-cascode error amplifier with adaptive bias and cascode compensation
.subckt thrim_ea VIN VSS VREF FB SS VOUT GATE NBIAS

* Currents below in units of I_d, the cascode branch current: about 4 uA at 0.1 mA and 95 uA at 10 mA.
* The cascodes carry four times the input devices' current, so gm_c/Cc stays above the loop's crossover
* while the zero beta*gm1/Cc stays below it.
* Bias diode carries I_d/4: the static 0.8 uA plus the sense replica's current
xmnd NBIAS NBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=4 as=4.08p ad=4.08p ps=26u pd=26u

* Adaptive bias filtered to about 160 kHz, so the sense path cannot add phase inside the loop's bandwidth
xrf NBIAS nbf VSS rppd w=0.5u l=394u
xcf nbf VSS cap_cmim w=57.7u l=57.7u

* Tail bias, I_d/8 into the PMOS diode, tail I_d/2
xmnpd pd nbf VSS VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=13u pd=13u
xmpd pd pd VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=42u pd=42u
xmtail tail pd VIN VIN sg13_hv_pmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=168u pd=168u

* Input pair in its own well, I_d/4 each; gm/ID 24 at 0.1 mA and 16 at 10 mA, which keeps the zero
* away from the crossover at heavy load. Vsg stays near 1 V at 10 mA, ss -40 C.
xm1 fa FB tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=20.4p ad=20.4p ps=124u pd=124u
xm2 fbo VREF tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=20.4p ad=20.4p ps=124u pd=124u
* Soft-start device: the lower of VREF and SS leads
xm2s fbo SS tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=20.4p ad=20.4p ps=124u pd=124u

* Folding sinks, 5/4 I_d each
xmna fa nbf VSS VSS sg13_hv_nmos w=60u l=2u ng=20 as=20.4p ad=20.4p ps=130u pd=130u
xmnb fbo nbf VSS VSS sg13_hv_nmos w=60u l=2u ng=20 as=20.4p ad=20.4p ps=130u pd=130u

* NMOS cascodes, I_d each; gm_c sets the folding pole gm_c/Cc
xmcna xm vcn fa VSS sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=84u pd=84u
xmcnb GATE vcn fbo VSS sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=84u pd=84u

* Wide-swing PMOS cascode mirror, I_d each
xmpla ya xm VIN VIN sg13_hv_pmos w=96u l=2u ng=8 as=32.6p ad=32.6p ps=200u pd=200u
xmplb yb xm VIN VIN sg13_hv_pmos w=96u l=2u ng=8 as=32.6p ad=32.6p ps=200u pd=200u
xmpca xm vcp ya VIN sg13_hv_pmos w=48u l=0.5u ng=4 as=16.3p ad=16.3p ps=100u pd=100u
xmpcb GATE vcp yb VIN sg13_hv_pmos w=48u l=0.5u ng=4 as=16.3p ad=16.3p ps=100u pd=100u

* Cascode gate biases at I_d/8. The NMOS diode runs at 8 times the cascodes' current density, so the sinks keep
* 0.11 V at 0.1 mA and 0.34 V at 10 mA, which leaves the gate its swing down to 0.7 V at VIN = 1.8 V
xmpvcn vcn pd VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=42u pd=42u
xmvcn vcn vcn VSS VSS sg13_hv_nmos w=1u l=1.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnvcp vcp nbf VSS VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=13u pd=13u
xmvcp vcp vcp VIN VIN sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Cascode compensation from VOUT into the folding node, 7 pF, about twice the gate's capacitance at 0.1 mA.
* The top plate (first terminal) is fbo, so the bottom plate and its substrate capacitance hang on VOUT
xcc fbo VOUT cap_cmim w=68.3u l=68.3u
.ends thrim_ea
