* thrim_ea: folded-cascode error amplifier with adaptive bias and cascode compensation
.subckt thrim_ea VIN VSS VREF FB SS VOUT GATE NBIAS VCN VCP

* Currents in units of I_d, the cascode branch current. Simulated I_d is 2.9 to 5.2 uA at 0.1 mA
* and 93 to 98 uA at 10 mA over the four corners; the sense replica sets the difference.
* Bias diode carries I_d/4: the static 0.8 uA plus the sense replica's current
xmnd NBIAS NBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* Adaptive bias filtered to about 160 kHz. Making it four times faster took only 2 mV off the
* undershoot, and a filter twice as slow left the phase margin as it was.
xrf NBIAS nbf VSS rppd w=0.5u l=394u
xcf nbf VSS cap_cmim w=57.7u l=57.7u

* Tail bias, I_d/8 into the PMOS diode, tail I_d/2
xmnpd pd nbf VSS VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmpd pd pd VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmtail tail pd VIN VIN sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* Input pair in its own well, I_d/4 each. W/L 25 puts it at gm/ID 15 to 25 at 0.1 mA and 6 to 8
* at 10 mA, so the zero beta*gm1/Cc stays well below the crossover at 1 mA; W/L 100 cost 4 deg there.
* Vsg reaches 0.98 V at 10 mA, ss -40 C, which leaves the tail 0.07 V above its Vdsat at 1.8 V.
xm1 fa FB tail tail sg13_hv_pmos w=30u l=1.2u ng=6 as=5.7p ad=5.7p ps=32.28u pd=32.28u
xm2 fbo VREF tail tail sg13_hv_pmos w=30u l=1.2u ng=6 as=5.7p ad=5.7p ps=32.28u pd=32.28u
* Soft-start device: the lower of VREF and SS leads
xm2s fbo SS tail tail sg13_hv_pmos w=30u l=1.2u ng=6 as=5.7p ad=5.7p ps=32.28u pd=32.28u

* Folding sinks, 5/4 I_d each
xmna fa nbf VSS VSS sg13_hv_nmos w=60u l=2u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u
xmnb fbo nbf VSS VSS sg13_hv_nmos w=60u l=2u ng=20 as=11.4p ad=11.4p ps=67.6u pd=67.6u

* NMOS cascodes, I_d each. Wide, so they stay near weak inversion (gm/ID 12 to 16 at 10 mA) and the
* folding pole gm_c/Cc stays above the crossover; the extra width adds little to fbo beside Cc.
xmcna xm VCN fa VSS sg13_hv_nmos w=160u l=1u ng=16 as=45.4p ad=30.4p ps=269.1u pd=166.1u
xmcnb GATE VCN fbo VSS sg13_hv_nmos w=160u l=1u ng=16 as=42.4p ad=30.4p ps=248.5u pd=166.1u

* Wide-swing PMOS cascode mirror, I_d each
xmpla ya xm VIN VIN sg13_hv_pmos w=96u l=2u ng=8 as=21.8p ad=18.2p ps=123.6u pd=99.04u
xmplb yb xm VIN VIN sg13_hv_pmos w=96u l=2u ng=8 as=18.2p ad=18.2p ps=99.04u pd=99.04u
xmpca xm VCP ya VIN sg13_hv_pmos w=48u l=0.5u ng=4 as=16.3p ad=9.12p ps=98.72u pd=49.52u
xmpcb GATE VCP yb VIN sg13_hv_pmos w=48u l=0.5u ng=4 as=12.7p ad=9.12p ps=74.12u pd=49.52u

* NMOS cascode bias. The diode carries I_d/32 plus 1.6 uA of static current from the bias cell
* (port VCN), because a diode ratio alone leaves the sinks only a few Vt in weak inversion. The
* sinks keep at least 0.12 V above Vdsat from 0.1 to 10 mA at every corner.
xmpvcn VCN pd VIN VIN sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmvcn VCN VCN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS cascode bias, I_d/8 plus 0.1 uA of static current (port VCP) out of a diode at about 5 times
* the cascodes' current density. The gate sits only 0.38 V below VIN at 0.1 mA, fast and hot, so
* mirror and cascode share about 0.1 V of margin there; the static part gives it to the mirror.
xmnvcp VCP nbf VSS VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmvcp VCP VCP VIN VIN sg13_hv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* Cascode compensation from VOUT into the folding node, 9.5 pF. Against the gate's capacitance it
* sets both the undershoot and the crossover: 10 pF gave 120 mV and 46 deg, 9 pF 126 mV and 49.5 deg.
* Two halves, since one MIM device may not exceed 5625 um2. The top plate (first terminal) is fbo,
* so the bottom plates and their substrate capacitance hang on VOUT.
xcc1 fbo VOUT cap_cmim w=56.2u l=56.2u
xcc2 fbo VOUT cap_cmim w=56.2u l=56.2u
.ends thrim_ea
