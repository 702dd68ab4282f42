* ============================================================================
* trim_clock.spice  trim clock with resolved edges, written by trim_clock.py
* ============================================================================
* The comparator regenerates, and EQ and the slice pattern switch, within a
* few nanoseconds of the rising edge that closes an integration and of the
* falling edge after it, which come every other cycle from the first edge. A
* corner every 0.5 ns there keeps the simulator from taking a whole
* regeneration in one time step, which read a comparison of -0.46 V as
* positive at ss. ngspice sets no breakpoints in the repeats of a PWL with
* r=, so every cycle is written out. After the last cycle the clock is held
* low, for the bench that stops clocking once the code has been read out.
.subckt trim_clock out params: high=1.8
vclock out 0 pwl(
+ 0 0  25000n 0  25000.50n {high*0.10}  25001.00n {high*0.20}  25001.50n {high*0.30}  25002.00n {high*0.40}
+ 25002.50n {high*0.50}  25003.00n {high*0.60}  25003.50n {high*0.70}  25004.00n {high*0.80}  25004.50n {high*0.90}  25005.00n {high*1.00}
+ 25005.50n {high*1.00}  25006.00n {high*1.00}  25006.50n {high*1.00}  25007.00n {high*1.00}  25007.50n {high*1.00}  25008.00n {high*1.00}
+ 50000n {high}  50000.50n {high*0.90}  50001.00n {high*0.80}  50001.50n {high*0.70}  50002.00n {high*0.60}  50002.50n {high*0.50}
+ 50003.00n {high*0.40}  50003.50n {high*0.30}  50004.00n {high*0.20}  50004.50n {high*0.10}  50005.00n {high*0.00}  50005.50n {high*0.00}
+ 50006.00n {high*0.00}  50006.50n {high*0.00}  50007.00n {high*0.00}  50007.50n {high*0.00}  50008.00n {high*0.00}  75000n 0
+ 75005n {high*1.00}  100000n {high}  100005n {high*0.00}  125000n 0  125000.50n {high*0.10}  125001.00n {high*0.20}
+ 125001.50n {high*0.30}  125002.00n {high*0.40}  125002.50n {high*0.50}  125003.00n {high*0.60}  125003.50n {high*0.70}  125004.00n {high*0.80}
+ 125004.50n {high*0.90}  125005.00n {high*1.00}  125005.50n {high*1.00}  125006.00n {high*1.00}  125006.50n {high*1.00}  125007.00n {high*1.00}
+ 125007.50n {high*1.00}  125008.00n {high*1.00}  150000n {high}  150000.50n {high*0.90}  150001.00n {high*0.80}  150001.50n {high*0.70}
+ 150002.00n {high*0.60}  150002.50n {high*0.50}  150003.00n {high*0.40}  150003.50n {high*0.30}  150004.00n {high*0.20}  150004.50n {high*0.10}
+ 150005.00n {high*0.00}  150005.50n {high*0.00}  150006.00n {high*0.00}  150006.50n {high*0.00}  150007.00n {high*0.00}  150007.50n {high*0.00}
+ 150008.00n {high*0.00}  175000n 0  175005n {high*1.00}  200000n {high}  200005n {high*0.00}  225000n 0
+ 225000.50n {high*0.10}  225001.00n {high*0.20}  225001.50n {high*0.30}  225002.00n {high*0.40}  225002.50n {high*0.50}  225003.00n {high*0.60}
+ 225003.50n {high*0.70}  225004.00n {high*0.80}  225004.50n {high*0.90}  225005.00n {high*1.00}  225005.50n {high*1.00}  225006.00n {high*1.00}
+ 225006.50n {high*1.00}  225007.00n {high*1.00}  225007.50n {high*1.00}  225008.00n {high*1.00}  250000n {high}  250000.50n {high*0.90}
+ 250001.00n {high*0.80}  250001.50n {high*0.70}  250002.00n {high*0.60}  250002.50n {high*0.50}  250003.00n {high*0.40}  250003.50n {high*0.30}
+ 250004.00n {high*0.20}  250004.50n {high*0.10}  250005.00n {high*0.00}  250005.50n {high*0.00}  250006.00n {high*0.00}  250006.50n {high*0.00}
+ 250007.00n {high*0.00}  250007.50n {high*0.00}  250008.00n {high*0.00}  275000n 0  275005n {high*1.00}  300000n {high}
+ 300005n {high*0.00}  325000n 0  325000.50n {high*0.10}  325001.00n {high*0.20}  325001.50n {high*0.30}  325002.00n {high*0.40}
+ 325002.50n {high*0.50}  325003.00n {high*0.60}  325003.50n {high*0.70}  325004.00n {high*0.80}  325004.50n {high*0.90}  325005.00n {high*1.00}
+ 325005.50n {high*1.00}  325006.00n {high*1.00}  325006.50n {high*1.00}  325007.00n {high*1.00}  325007.50n {high*1.00}  325008.00n {high*1.00}
+ 350000n {high}  350000.50n {high*0.90}  350001.00n {high*0.80}  350001.50n {high*0.70}  350002.00n {high*0.60}  350002.50n {high*0.50}
+ 350003.00n {high*0.40}  350003.50n {high*0.30}  350004.00n {high*0.20}  350004.50n {high*0.10}  350005.00n {high*0.00}  350005.50n {high*0.00}
+ 350006.00n {high*0.00}  350006.50n {high*0.00}  350007.00n {high*0.00}  350007.50n {high*0.00}  350008.00n {high*0.00}  375000n 0
+ 375005n {high*1.00}  400000n {high}  400005n {high*0.00}  425000n 0  425000.50n {high*0.10}  425001.00n {high*0.20}
+ 425001.50n {high*0.30}  425002.00n {high*0.40}  425002.50n {high*0.50}  425003.00n {high*0.60}  425003.50n {high*0.70}  425004.00n {high*0.80}
+ 425004.50n {high*0.90}  425005.00n {high*1.00}  425005.50n {high*1.00}  425006.00n {high*1.00}  425006.50n {high*1.00}  425007.00n {high*1.00}
+ 425007.50n {high*1.00}  425008.00n {high*1.00}  450000n {high}  450000.50n {high*0.90}  450001.00n {high*0.80}  450001.50n {high*0.70}
+ 450002.00n {high*0.60}  450002.50n {high*0.50}  450003.00n {high*0.40}  450003.50n {high*0.30}  450004.00n {high*0.20}  450004.50n {high*0.10}
+ 450005.00n {high*0.00}  450005.50n {high*0.00}  450006.00n {high*0.00}  450006.50n {high*0.00}  450007.00n {high*0.00}  450007.50n {high*0.00}
+ 450008.00n {high*0.00}  475000n 0  475005n {high*1.00}  500000n {high}  500005n {high*0.00}  525000n 0
+ 525000.50n {high*0.10}  525001.00n {high*0.20}  525001.50n {high*0.30}  525002.00n {high*0.40}  525002.50n {high*0.50}  525003.00n {high*0.60}
+ 525003.50n {high*0.70}  525004.00n {high*0.80}  525004.50n {high*0.90}  525005.00n {high*1.00}  525005.50n {high*1.00}  525006.00n {high*1.00}
+ 525006.50n {high*1.00}  525007.00n {high*1.00}  525007.50n {high*1.00}  525008.00n {high*1.00}  550000n {high}  550000.50n {high*0.90}
+ 550001.00n {high*0.80}  550001.50n {high*0.70}  550002.00n {high*0.60}  550002.50n {high*0.50}  550003.00n {high*0.40}  550003.50n {high*0.30}
+ 550004.00n {high*0.20}  550004.50n {high*0.10}  550005.00n {high*0.00}  550005.50n {high*0.00}  550006.00n {high*0.00}  550006.50n {high*0.00}
+ 550007.00n {high*0.00}  550007.50n {high*0.00}  550008.00n {high*0.00}  575000n 0  575005n {high*1.00}  600000n {high}
+ 600005n {high*0.00}  625000n 0  625000.50n {high*0.10}  625001.00n {high*0.20}  625001.50n {high*0.30}  625002.00n {high*0.40}
+ 625002.50n {high*0.50}  625003.00n {high*0.60}  625003.50n {high*0.70}  625004.00n {high*0.80}  625004.50n {high*0.90}  625005.00n {high*1.00}
+ 625005.50n {high*1.00}  625006.00n {high*1.00}  625006.50n {high*1.00}  625007.00n {high*1.00}  625007.50n {high*1.00}  625008.00n {high*1.00}
+ 650000n {high}  650000.50n {high*0.90}  650001.00n {high*0.80}  650001.50n {high*0.70}  650002.00n {high*0.60}  650002.50n {high*0.50}
+ 650003.00n {high*0.40}  650003.50n {high*0.30}  650004.00n {high*0.20}  650004.50n {high*0.10}  650005.00n {high*0.00}  650005.50n {high*0.00}
+ 650006.00n {high*0.00}  650006.50n {high*0.00}  650007.00n {high*0.00}  650007.50n {high*0.00}  650008.00n {high*0.00}  675000n 0
+ 675005n {high*1.00}  700000n {high}  700005n {high*0.00}  725000n 0  725000.50n {high*0.10}  725001.00n {high*0.20}
+ 725001.50n {high*0.30}  725002.00n {high*0.40}  725002.50n {high*0.50}  725003.00n {high*0.60}  725003.50n {high*0.70}  725004.00n {high*0.80}
+ 725004.50n {high*0.90}  725005.00n {high*1.00}  725005.50n {high*1.00}  725006.00n {high*1.00}  725006.50n {high*1.00}  725007.00n {high*1.00}
+ 725007.50n {high*1.00}  725008.00n {high*1.00}  750000n {high}  750000.50n {high*0.90}  750001.00n {high*0.80}  750001.50n {high*0.70}
+ 750002.00n {high*0.60}  750002.50n {high*0.50}  750003.00n {high*0.40}  750003.50n {high*0.30}  750004.00n {high*0.20}  750004.50n {high*0.10}
+ 750005.00n {high*0.00}  750005.50n {high*0.00}  750006.00n {high*0.00}  750006.50n {high*0.00}  750007.00n {high*0.00}  750007.50n {high*0.00}
+ 750008.00n {high*0.00}  775000n 0  775005n {high*1.00}  800000n {high}  800005n {high*0.00}  825000n 0
+ 825000.50n {high*0.10}  825001.00n {high*0.20}  825001.50n {high*0.30}  825002.00n {high*0.40}  825002.50n {high*0.50}  825003.00n {high*0.60}
+ 825003.50n {high*0.70}  825004.00n {high*0.80}  825004.50n {high*0.90}  825005.00n {high*1.00}  825005.50n {high*1.00}  825006.00n {high*1.00}
+ 825006.50n {high*1.00}  825007.00n {high*1.00}  825007.50n {high*1.00}  825008.00n {high*1.00}  850000n {high}  850000.50n {high*0.90}
+ 850001.00n {high*0.80}  850001.50n {high*0.70}  850002.00n {high*0.60}  850002.50n {high*0.50}  850003.00n {high*0.40}  850003.50n {high*0.30}
+ 850004.00n {high*0.20}  850004.50n {high*0.10}  850005.00n {high*0.00}  850005.50n {high*0.00}  850006.00n {high*0.00}  850006.50n {high*0.00}
+ 850007.00n {high*0.00}  850007.50n {high*0.00}  850008.00n {high*0.00}  875000n 0  875005n {high*1.00}  900000n {high}
+ 900005n {high*0.00}  925000n 0  925000.50n {high*0.10}  925001.00n {high*0.20}  925001.50n {high*0.30}  925002.00n {high*0.40}
+ 925002.50n {high*0.50}  925003.00n {high*0.60}  925003.50n {high*0.70}  925004.00n {high*0.80}  925004.50n {high*0.90}  925005.00n {high*1.00}
+ 925005.50n {high*1.00}  925006.00n {high*1.00}  925006.50n {high*1.00}  925007.00n {high*1.00}  925007.50n {high*1.00}  925008.00n {high*1.00}
+ 950000n {high}  950000.50n {high*0.90}  950001.00n {high*0.80}  950001.50n {high*0.70}  950002.00n {high*0.60}  950002.50n {high*0.50}
+ 950003.00n {high*0.40}  950003.50n {high*0.30}  950004.00n {high*0.20}  950004.50n {high*0.10}  950005.00n {high*0.00}  950005.50n {high*0.00}
+ 950006.00n {high*0.00}  950006.50n {high*0.00}  950007.00n {high*0.00}  950007.50n {high*0.00}  950008.00n {high*0.00}  975000n 0
+ 975005n {high*1.00}  1000000n {high}  1000005n {high*0.00}  1025000n 0  1025000.50n {high*0.10}  1025001.00n {high*0.20}
+ 1025001.50n {high*0.30}  1025002.00n {high*0.40}  1025002.50n {high*0.50}  1025003.00n {high*0.60}  1025003.50n {high*0.70}  1025004.00n {high*0.80}
+ 1025004.50n {high*0.90}  1025005.00n {high*1.00}  1025005.50n {high*1.00}  1025006.00n {high*1.00}  1025006.50n {high*1.00}  1025007.00n {high*1.00}
+ 1025007.50n {high*1.00}  1025008.00n {high*1.00}  1050000n {high}  1050000.50n {high*0.90}  1050001.00n {high*0.80}  1050001.50n {high*0.70}
+ 1050002.00n {high*0.60}  1050002.50n {high*0.50}  1050003.00n {high*0.40}  1050003.50n {high*0.30}  1050004.00n {high*0.20}  1050004.50n {high*0.10}
+ 1050005.00n {high*0.00}  1050005.50n {high*0.00}  1050006.00n {high*0.00}  1050006.50n {high*0.00}  1050007.00n {high*0.00}  1050007.50n {high*0.00}
+ 1050008.00n {high*0.00}  1075000n 0  1075005n {high*1.00}  1100000n {high}  1100005n {high*0.00}  1125000n 0
+ 1125000.50n {high*0.10}  1125001.00n {high*0.20}  1125001.50n {high*0.30}  1125002.00n {high*0.40}  1125002.50n {high*0.50}  1125003.00n {high*0.60}
+ 1125003.50n {high*0.70}  1125004.00n {high*0.80}  1125004.50n {high*0.90}  1125005.00n {high*1.00}  1125005.50n {high*1.00}  1125006.00n {high*1.00}
+ 1125006.50n {high*1.00}  1125007.00n {high*1.00}  1125007.50n {high*1.00}  1125008.00n {high*1.00}  1150000n {high}  1150000.50n {high*0.90}
+ 1150001.00n {high*0.80}  1150001.50n {high*0.70}  1150002.00n {high*0.60}  1150002.50n {high*0.50}  1150003.00n {high*0.40}  1150003.50n {high*0.30}
+ 1150004.00n {high*0.20}  1150004.50n {high*0.10}  1150005.00n {high*0.00}  1150005.50n {high*0.00}  1150006.00n {high*0.00}  1150006.50n {high*0.00}
+ 1150007.00n {high*0.00}  1150007.50n {high*0.00}  1150008.00n {high*0.00}  1175000n 0  1175005n {high*1.00}  1200000n {high}
+ 1200005n {high*0.00}  1225000n 0  1225000.50n {high*0.10}  1225001.00n {high*0.20}  1225001.50n {high*0.30}  1225002.00n {high*0.40}
+ 1225002.50n {high*0.50}  1225003.00n {high*0.60}  1225003.50n {high*0.70}  1225004.00n {high*0.80}  1225004.50n {high*0.90}  1225005.00n {high*1.00}
+ 1225005.50n {high*1.00}  1225006.00n {high*1.00}  1225006.50n {high*1.00}  1225007.00n {high*1.00}  1225007.50n {high*1.00}  1225008.00n {high*1.00}
+ 1250000n {high}  1250000.50n {high*0.90}  1250001.00n {high*0.80}  1250001.50n {high*0.70}  1250002.00n {high*0.60}  1250002.50n {high*0.50}
+ 1250003.00n {high*0.40}  1250003.50n {high*0.30}  1250004.00n {high*0.20}  1250004.50n {high*0.10}  1250005.00n {high*0.00}  1250005.50n {high*0.00}
+ 1250006.00n {high*0.00}  1250006.50n {high*0.00}  1250007.00n {high*0.00}  1250007.50n {high*0.00}  1250008.00n {high*0.00}  1275000n 0
+ 1275005n {high*1.00}  1300000n {high}  1300005n {high*0.00}  1325000n 0  1325000.50n {high*0.10}  1325001.00n {high*0.20}
+ 1325001.50n {high*0.30}  1325002.00n {high*0.40}  1325002.50n {high*0.50}  1325003.00n {high*0.60}  1325003.50n {high*0.70}  1325004.00n {high*0.80}
+ 1325004.50n {high*0.90}  1325005.00n {high*1.00}  1325005.50n {high*1.00}  1325006.00n {high*1.00}  1325006.50n {high*1.00}  1325007.00n {high*1.00}
+ 1325007.50n {high*1.00}  1325008.00n {high*1.00}  1350000n {high}  1350000.50n {high*0.90}  1350001.00n {high*0.80}  1350001.50n {high*0.70}
+ 1350002.00n {high*0.60}  1350002.50n {high*0.50}  1350003.00n {high*0.40}  1350003.50n {high*0.30}  1350004.00n {high*0.20}  1350004.50n {high*0.10}
+ 1350005.00n {high*0.00}  1350005.50n {high*0.00}  1350006.00n {high*0.00}  1350006.50n {high*0.00}  1350007.00n {high*0.00}  1350007.50n {high*0.00}
+ 1350008.00n {high*0.00}  1375000n 0  1375005n {high*1.00}  1400000n {high}  1400005n {high*0.00}  1425000n 0
+ 1425000.50n {high*0.10}  1425001.00n {high*0.20}  1425001.50n {high*0.30}  1425002.00n {high*0.40}  1425002.50n {high*0.50}  1425003.00n {high*0.60}
+ 1425003.50n {high*0.70}  1425004.00n {high*0.80}  1425004.50n {high*0.90}  1425005.00n {high*1.00}  1425005.50n {high*1.00}  1425006.00n {high*1.00}
+ 1425006.50n {high*1.00}  1425007.00n {high*1.00}  1425007.50n {high*1.00}  1425008.00n {high*1.00}  1450000n {high}  1450000.50n {high*0.90}
+ 1450001.00n {high*0.80}  1450001.50n {high*0.70}  1450002.00n {high*0.60}  1450002.50n {high*0.50}  1450003.00n {high*0.40}  1450003.50n {high*0.30}
+ 1450004.00n {high*0.20}  1450004.50n {high*0.10}  1450005.00n {high*0.00}  1450005.50n {high*0.00}  1450006.00n {high*0.00}  1450006.50n {high*0.00}
+ 1450007.00n {high*0.00}  1450007.50n {high*0.00}  1450008.00n {high*0.00}  1475000n 0  1475005n {high*1.00}  1500000n {high}
+ 1500005n {high*0.00}  1525000n 0  1525000.50n {high*0.10}  1525001.00n {high*0.20}  1525001.50n {high*0.30}  1525002.00n {high*0.40}
+ 1525002.50n {high*0.50}  1525003.00n {high*0.60}  1525003.50n {high*0.70}  1525004.00n {high*0.80}  1525004.50n {high*0.90}  1525005.00n {high*1.00}
+ 1525005.50n {high*1.00}  1525006.00n {high*1.00}  1525006.50n {high*1.00}  1525007.00n {high*1.00}  1525007.50n {high*1.00}  1525008.00n {high*1.00}
+ 1550000n {high}  1550000.50n {high*0.90}  1550001.00n {high*0.80}  1550001.50n {high*0.70}  1550002.00n {high*0.60}  1550002.50n {high*0.50}
+ 1550003.00n {high*0.40}  1550003.50n {high*0.30}  1550004.00n {high*0.20}  1550004.50n {high*0.10}  1550005.00n {high*0.00}  1550005.50n {high*0.00}
+ 1550006.00n {high*0.00}  1550006.50n {high*0.00}  1550007.00n {high*0.00}  1550007.50n {high*0.00}  1550008.00n {high*0.00}  1575000n 0
+ 1575005n {high*1.00}  1600000n {high}  1600005n {high*0.00}  1625000n 0  1625000.50n {high*0.10}  1625001.00n {high*0.20}
+ 1625001.50n {high*0.30}  1625002.00n {high*0.40}  1625002.50n {high*0.50}  1625003.00n {high*0.60}  1625003.50n {high*0.70}  1625004.00n {high*0.80}
+ 1625004.50n {high*0.90}  1625005.00n {high*1.00}  1625005.50n {high*1.00}  1625006.00n {high*1.00}  1625006.50n {high*1.00}  1625007.00n {high*1.00}
+ 1625007.50n {high*1.00}  1625008.00n {high*1.00}  1650000n {high}  1650000.50n {high*0.90}  1650001.00n {high*0.80}  1650001.50n {high*0.70}
+ 1650002.00n {high*0.60}  1650002.50n {high*0.50}  1650003.00n {high*0.40}  1650003.50n {high*0.30}  1650004.00n {high*0.20}  1650004.50n {high*0.10}
+ 1650005.00n {high*0.00}  1650005.50n {high*0.00}  1650006.00n {high*0.00}  1650006.50n {high*0.00}  1650007.00n {high*0.00}  1650007.50n {high*0.00}
+ 1650008.00n {high*0.00}  1675000n 0  1675005n {high*1.00}  1700000n {high}  1700005n {high*0.00}  1725000n 0
+ 1725000.50n {high*0.10}  1725001.00n {high*0.20}  1725001.50n {high*0.30}  1725002.00n {high*0.40}  1725002.50n {high*0.50}  1725003.00n {high*0.60}
+ 1725003.50n {high*0.70}  1725004.00n {high*0.80}  1725004.50n {high*0.90}  1725005.00n {high*1.00}  1725005.50n {high*1.00}  1725006.00n {high*1.00}
+ 1725006.50n {high*1.00}  1725007.00n {high*1.00}  1725007.50n {high*1.00}  1725008.00n {high*1.00}  1750000n {high}  1750000.50n {high*0.90}
+ 1750001.00n {high*0.80}  1750001.50n {high*0.70}  1750002.00n {high*0.60}  1750002.50n {high*0.50}  1750003.00n {high*0.40}  1750003.50n {high*0.30}
+ 1750004.00n {high*0.20}  1750004.50n {high*0.10}  1750005.00n {high*0.00}  1750005.50n {high*0.00}  1750006.00n {high*0.00}  1750006.50n {high*0.00}
+ 1750007.00n {high*0.00}  1750007.50n {high*0.00}  1750008.00n {high*0.00}  1775000n 0  1775005n {high*1.00}  1800000n {high}
+ 1800005n {high*0.00}  1825000n 0  1825000.50n {high*0.10}  1825001.00n {high*0.20}  1825001.50n {high*0.30}  1825002.00n {high*0.40}
+ 1825002.50n {high*0.50}  1825003.00n {high*0.60}  1825003.50n {high*0.70}  1825004.00n {high*0.80}  1825004.50n {high*0.90}  1825005.00n {high*1.00}
+ 1825005.50n {high*1.00}  1825006.00n {high*1.00}  1825006.50n {high*1.00}  1825007.00n {high*1.00}  1825007.50n {high*1.00}  1825008.00n {high*1.00}
+ 1850000n {high}  1850000.50n {high*0.90}  1850001.00n {high*0.80}  1850001.50n {high*0.70}  1850002.00n {high*0.60}  1850002.50n {high*0.50}
+ 1850003.00n {high*0.40}  1850003.50n {high*0.30}  1850004.00n {high*0.20}  1850004.50n {high*0.10}  1850005.00n {high*0.00}  1850005.50n {high*0.00}
+ 1850006.00n {high*0.00}  1850006.50n {high*0.00}  1850007.00n {high*0.00}  1850007.50n {high*0.00}  1850008.00n {high*0.00}  1875000n 0
+ 1875005n {high*1.00}  1900000n {high}  1900005n {high*0.00}  1925000n 0  1925000.50n {high*0.10}  1925001.00n {high*0.20}
+ 1925001.50n {high*0.30}  1925002.00n {high*0.40}  1925002.50n {high*0.50}  1925003.00n {high*0.60}  1925003.50n {high*0.70}  1925004.00n {high*0.80}
+ 1925004.50n {high*0.90}  1925005.00n {high*1.00}  1925005.50n {high*1.00}  1925006.00n {high*1.00}  1925006.50n {high*1.00}  1925007.00n {high*1.00}
+ 1925007.50n {high*1.00}  1925008.00n {high*1.00}  1950000n {high}  1950000.50n {high*0.90}  1950001.00n {high*0.80}  1950001.50n {high*0.70}
+ 1950002.00n {high*0.60}  1950002.50n {high*0.50}  1950003.00n {high*0.40}  1950003.50n {high*0.30}  1950004.00n {high*0.20}  1950004.50n {high*0.10}
+ 1950005.00n {high*0.00}  1950005.50n {high*0.00}  1950006.00n {high*0.00}  1950006.50n {high*0.00}  1950007.00n {high*0.00}  1950007.50n {high*0.00}
+ 1950008.00n {high*0.00}  1975000n 0  1975005n {high*1.00}  2000000n {high}  2000005n {high*0.00}  2025000n 0
+ 2025000.50n {high*0.10}  2025001.00n {high*0.20}  2025001.50n {high*0.30}  2025002.00n {high*0.40}  2025002.50n {high*0.50}  2025003.00n {high*0.60}
+ 2025003.50n {high*0.70}  2025004.00n {high*0.80}  2025004.50n {high*0.90}  2025005.00n {high*1.00}  2025005.50n {high*1.00}  2025006.00n {high*1.00}
+ 2025006.50n {high*1.00}  2025007.00n {high*1.00}  2025007.50n {high*1.00}  2025008.00n {high*1.00}  2050000n {high}  2050000.50n {high*0.90}
+ 2050001.00n {high*0.80}  2050001.50n {high*0.70}  2050002.00n {high*0.60}  2050002.50n {high*0.50}  2050003.00n {high*0.40}  2050003.50n {high*0.30}
+ 2050004.00n {high*0.20}  2050004.50n {high*0.10}  2050005.00n {high*0.00}  2050005.50n {high*0.00}  2050006.00n {high*0.00}  2050006.50n {high*0.00}
+ 2050007.00n {high*0.00}  2050007.50n {high*0.00}  2050008.00n {high*0.00}  2075000n 0  2075005n {high*1.00}  2100000n {high}
+ 2100005n {high*0.00}  2125000n 0  2125000.50n {high*0.10}  2125001.00n {high*0.20}  2125001.50n {high*0.30}  2125002.00n {high*0.40}
+ 2125002.50n {high*0.50}  2125003.00n {high*0.60}  2125003.50n {high*0.70}  2125004.00n {high*0.80}  2125004.50n {high*0.90}  2125005.00n {high*1.00}
+ 2125005.50n {high*1.00}  2125006.00n {high*1.00}  2125006.50n {high*1.00}  2125007.00n {high*1.00}  2125007.50n {high*1.00}  2125008.00n {high*1.00}
+ 2150000n {high}  2150000.50n {high*0.90}  2150001.00n {high*0.80}  2150001.50n {high*0.70}  2150002.00n {high*0.60}  2150002.50n {high*0.50}
+ 2150003.00n {high*0.40}  2150003.50n {high*0.30}  2150004.00n {high*0.20}  2150004.50n {high*0.10}  2150005.00n {high*0.00}  2150005.50n {high*0.00}
+ 2150006.00n {high*0.00}  2150006.50n {high*0.00}  2150007.00n {high*0.00}  2150007.50n {high*0.00}  2150008.00n {high*0.00}  2175000n 0
+ 2175005n {high*1.00}  2200000n {high}  2200005n {high*0.00}  2225000n 0  2225000.50n {high*0.10}  2225001.00n {high*0.20}
+ 2225001.50n {high*0.30}  2225002.00n {high*0.40}  2225002.50n {high*0.50}  2225003.00n {high*0.60}  2225003.50n {high*0.70}  2225004.00n {high*0.80}
+ 2225004.50n {high*0.90}  2225005.00n {high*1.00}  2225005.50n {high*1.00}  2225006.00n {high*1.00}  2225006.50n {high*1.00}  2225007.00n {high*1.00}
+ 2225007.50n {high*1.00}  2225008.00n {high*1.00}  2250000n {high}  2250000.50n {high*0.90}  2250001.00n {high*0.80}  2250001.50n {high*0.70}
+ 2250002.00n {high*0.60}  2250002.50n {high*0.50}  2250003.00n {high*0.40}  2250003.50n {high*0.30}  2250004.00n {high*0.20}  2250004.50n {high*0.10}
+ 2250005.00n {high*0.00}  2250005.50n {high*0.00}  2250006.00n {high*0.00}  2250006.50n {high*0.00}  2250007.00n {high*0.00}  2250007.50n {high*0.00}
+ 2250008.00n {high*0.00}  2275000n 0
+ )
.ends trim_clock
