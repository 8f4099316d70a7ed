# Start-up bench judged against its own final value

The start-up bench measured settling as the last time VOUT left a 1% band around its own average over the last 5 us of the run. A start-up that ended in a wrong state, for example with the loop held and VOUT at 0.9 V, then settled early and passed startup_settle. The band is now the intersection of 1% around that final value and 1% around 1.200 V, and the settling time is the last sample outside it. A run that ends outside 1% of 1.200 V reads the full 100 us and misses the 50 us limit. The bench also prints final_error_pct, the final value's distance from 1.200 V.
