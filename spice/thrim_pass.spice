* thrim_pass: pass device, sense replica and gate pull-up
.subckt thrim_pass VIN VSS VOUT GATE SENSE PUB

* Pass PMOS, 300 fingers of 10 um; 10 mA at 1.08 V of Vsg at ss -40 C (3.1 uA/um), 7 uA at Vsg 0.3 V ff 105 C
xmpass VOUT GATE VIN VIN sg13_hv_pmos w=3000u l=0.5u ng=300 as=1020p ad=1020p ps=6204u pd=6204u

* Sense replica, 1/430 of the pass device; 23 uA of adaptive bias at 10 mA
xmsense SENSE GATE VIN VIN sg13_hv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* Gate pull-up while disabled or not ready; PUB never goes below VIN - 3 V
xmpu GATE PUB VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 as=2.6p ad=2.6p ps=15u pd=15u

.ends thrim_pass
