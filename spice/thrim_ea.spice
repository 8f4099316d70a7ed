* thrim_ea: folded-cascode error amplifier with adaptive bias and cascode compensation
.subckt thrim_ea VIN VSS VREF FB SS VOUT GATE NBIAS

* Currents below in units of I_d, the cascode branch current: about 4 uA at 0.1 mA and 95 uA at 10 mA.
* The cascodes carry four times the input devices' current, so gm_c/Cc stays above the loop's crossover
* while the zero beta*gm1/Cc stays below it.
* Bias diode carries I_d/4: the static 0.8 uA plus the sense replica's current
xmnd NBIAS NBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* Adaptive bias filtered to about 160 kHz, so the sense path cannot add phase inside the loop's bandwidth
xrf NBIAS nbf VSS rppd w=0.5u l=394u
xcf nbf VSS cap_cmim w=57.7u l=57.7u

* Tail bias, I_d/8 into the PMOS diode, tail I_d/2
xmnpd pd nbf VSS VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmpd pd pd VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmtail tail pd VIN VIN sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* Input pair in its own well, I_d/4 each; gm/ID 24 at 0.1 mA and 16 at 10 mA, which keeps the zero
* away from the crossover at heavy load. Vsg stays near 1 V at 10 mA, ss -40 C.
xm1 fa FB tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=11.4p ad=11.4p ps=62.28u pd=62.28u
xm2 fbo VREF tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=11.4p ad=11.4p ps=62.28u pd=62.28u
* Soft-start device: the lower of VREF and SS leads
xm2s fbo SS tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=11.4p ad=11.4p ps=62.28u pd=62.28u

* Folding sinks, 5/4 I_d each
xmna fa nbf VSS VSS sg13_hv_nmos w=60u l=2u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u
xmnb fbo nbf VSS VSS sg13_hv_nmos w=60u l=2u ng=20 as=11.4p ad=11.4p ps=67.6u pd=67.6u

* NMOS cascodes, I_d each; gm_c sets the folding pole gm_c/Cc
xmcna xm vcn fa VSS sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u
xmcnb GATE vcn fbo VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Wide-swing PMOS cascode mirror, I_d each
xmpla ya xm VIN VIN sg13_hv_pmos w=96u l=2u ng=8 as=21.8p ad=18.2p ps=123.6u pd=99.04u
xmplb yb xm VIN VIN sg13_hv_pmos w=96u l=2u ng=8 as=18.2p ad=18.2p ps=99.04u pd=99.04u
xmpca xm vcp ya VIN sg13_hv_pmos w=48u l=0.5u ng=4 as=16.3p ad=9.12p ps=98.72u pd=49.52u
xmpcb GATE vcp yb VIN sg13_hv_pmos w=48u l=0.5u ng=4 as=12.7p ad=9.12p ps=74.12u pd=49.52u

* Cascode gate biases at I_d/8. The NMOS diode runs at 8 times the cascodes' current density, so the sinks keep
* 0.11 V at 0.1 mA and 0.34 V at 10 mA, which leaves the gate its swing down to 0.7 V at VIN = 1.8 V
xmpvcn vcn pd VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmvcn vcn vcn VSS VSS sg13_hv_nmos w=1u l=1.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnvcp vcp nbf VSS VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmvcp vcp vcp VIN VIN sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Cascode compensation from VOUT into the folding node, 7 pF, about twice the gate's capacitance at 0.1 mA.
* The top plate (first terminal) is fbo, so the bottom plate and its substrate capacitance hang on VOUT
xcc fbo VOUT cap_cmim w=68.3u l=68.3u
.ends thrim_ea
