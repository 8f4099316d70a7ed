* thrim_pass: pass device, sense replica and gate pull-up
.subckt thrim_pass VIN VSS VOUT GATE SENSE PUB

* Pass PMOS, 300 fingers of 10 um; 10 mA at 1.08 V of Vsg at ss -40 C (3.1 uA/um), 7 uA at Vsg 0.3 V ff 105 C
xmpass VOUT GATE VIN VIN sg13_hv_pmos w=3000u l=0.5u ng=300 as=1020p ad=1020p ps=6204u pd=6204u

* Sense replica, 1/430 of the pass device; 23 uA of adaptive bias at 10 mA
xmsense rep GATE VIN VIN sg13_hv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* Replica drain held near VOUT, so the replica sees the pass device's Vds. In dropout the pass
* device is in triode, and a replica in saturation reported many times its current: the
* amplifier's tail then ran out of headroom against the adaptive sinks, and the loop latched with
* the gate at the bottom (VOUT followed VIN to 2.1 V on a slow ramp, fast and hot).
* xmsd sets qc one Vsg below VOUT with about 1 uA; xmsc at 7 times its width sits near VOUT at 1 to 10 mA.
xmsc SENSE qc rep VIN sg13_hv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xmsd qc qc VOUT VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsd qc VSS VSS rhigh w=0.5u l=200u

* Gate pull-up while disabled or not ready; PUB never goes below VIN - 3 V
xmpu GATE PUB VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 as=2.6p ad=2.6p ps=15u pd=15u

.ends thrim_pass
