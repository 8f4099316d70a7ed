* thrim_bias: beta multiplier, start-up, enable, ready detector, soft-start and pull-up drive
.subckt thrim_bias VIN VSS VREF RAIL ENA ENB ISTAT VCN VCP SS PUB

* Beta multiplier, K = 8 and 107 kohm of rppd, 0.8 uA a branch at tt. The pair runs in moderate
* inversion, so R was set from the simulated branch current rather than n Vt ln(K) / R.
xmp1 pb pb VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 nb pb VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 nb nb VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 pb nb ns VSS sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xrb ns VSS VSS rppd w=0.5u l=210u

* Start-up: st stays high until the bias runs, then mn3 pulls it low; the long pull-up costs 0.5 uA
xmsu1 st RAIL RAIL VSS sg13_hv_nmos w=0.15u l=100u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u
xmsu2 pb st su VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsu3 su ENA VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3 st nb VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Disable
xmoff nb ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* While disabled a small current through the PMOS diode keeps pb, and every PMOS mirror
* gate with it, a threshold below VIN. Left floating, pb rose to VIN - 0.15 V over drains at 0 V.
xmoffp pb ENB VSS VSS sg13_hv_nmos w=0.15u l=50u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u

* Static current for the amplifier's bias diode, 0.8 uA
xmstat ISTAT pb VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Static currents for the amplifier's cascode bias diodes, 1.6 uA into VCN and 0.1 uA out of VCP
xmcas VCN pb VIN VIN sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcasp VCP nb VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RAIL-referenced mirror, 0.25 uA, for the ready comparator load and the soft-start
xmnr prb nb VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmprd prb prb RAIL VIN sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Ready: replicas of the tail and an input device, then a replica tree switch
xmrt rna pb VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrp rnd VREF rna rna sg13_hv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrsw rnd RAIL rne VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs1 rne nb VSS VSS sg13_hv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* Hysteresis: 0.2 uA more sink until ready
xmrs2 rne nb rnh VSS sg13_hv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmrs3 rnh rdb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Ready threshold is one NMOS Vth on rne, near the VREF level. The pull-up on rdb needs no bias,
* and the capacitor lifts rdb with RAIL, so the loop is held until the bias and both replicas run.
xmdi rdb rne VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdl rdb VSS RAIL VIN sg13_hv_pmos w=0.15u l=20u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u
xcrdb RAIL rdb cap_cmim w=7u l=7u

* run = ENA and ready, hold its complement, on RAIL
xmh1 rh1 rdb RAIL VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh2 run ENB rh1 VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh3 run rdb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh4 run ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh5 hold run RAIL VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh6 hold run VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Soft-start, 0.25 uA into 3 pF from RAIL, so SS never passes the rail; about 7 us to 0.6 V
xmss SS prb RAIL VIN sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcss SS VSS cap_cmim w=45u l=45u
xmssd SS hold VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pull-up drive: PUB low while hold, but never more than three PMOS diodes below VIN. The
* pull-down is limited to about 1 uA so the diodes win, and its cascode on RAIL splits VIN.
xmpbu PUB pb VIN VIN sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpbc PUB RAIL pbn VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpbd pbn hold VSS VSS sg13_hv_nmos w=0.15u l=40u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u
* pbn has only two small drains on it, so give it charge to keep hold's edge from kicking it
xcpbn pbn VSS cap_cmim w=7u l=7u
xmcl1 cl1 cl1 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcl2 cl2 cl2 cl1 VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcl3 PUB PUB cl2 VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends thrim_bias
