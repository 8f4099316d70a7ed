# Ready detector released before the bias ran

The first bench of the ready detector read a release at VIN = 0.76 V at tt. The comparator's output rdb was pulled up only by a mirror of the bias current, so with the bias still off rdb sat low, which means ready, and the loop was released while nothing was biased. rdb now has its own weak pull-up to RAIL (a 0.15 um by 20 um PMOS with its gate at VSS, which needs no bias) and a small capacitor from RAIL, so it comes up as not ready with the rail. The release is now at 1.30 V at tt, 1.59 V at slow_cold and 1.15 V at fast_hot.

The bench ramps VIN over 50 us. A 200 us ramp stopped with a time step too small in thrim_code's buffer, and a ramp back down did not see the detector return to hold before VIN reached 1.35 V; both stay on the pending list.
