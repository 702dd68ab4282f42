* ============================================================================
* trim_clock.spice  trim clock with resolved edges, written by trim_clock.py
* ============================================================================
* The comparator regenerates, and EQ and the slice pattern switch, within a
* few nanoseconds of the rising edge that closes an integration and of the
* falling edge after it, which come every other cycle from the first edge. A
* corner every 0.5 ns there keeps the simulator from taking a whole
* regeneration in one time step, which read a comparison of -0.46 V as
* positive at ss.
.subckt trim_clock out params: high=1.8
vclock out 0 pwl(
+ 0 0  25000n 0  25000.50n {high*0.10}  25001.00n {high*0.20}  25001.50n {high*0.30}  25002.00n {high*0.40}
+ 25002.50n {high*0.50}  25003.00n {high*0.60}  25003.50n {high*0.70}  25004.00n {high*0.80}  25004.50n {high*0.90}  25005.00n {high*1.00}
+ 25005.50n {high*1.00}  25006.00n {high*1.00}  25006.50n {high*1.00}  25007.00n {high*1.00}  25007.50n {high*1.00}  25008.00n {high*1.00}
+ 50000n {high}  50000.50n {high*0.90}  50001.00n {high*0.80}  50001.50n {high*0.70}  50002.00n {high*0.60}  50002.50n {high*0.50}
+ 50003.00n {high*0.40}  50003.50n {high*0.30}  50004.00n {high*0.20}  50004.50n {high*0.10}  50005.00n {high*0.00}  50005.50n {high*0.00}
+ 50006.00n {high*0.00}  50006.50n {high*0.00}  50007.00n {high*0.00}  50007.50n {high*0.00}  50008.00n {high*0.00}  75000n 0
+ 75005n {high*1.00}  100000n {high}  100005n {high*0.00}  125000n 0
+ ) r=25000n
.ends trim_clock
