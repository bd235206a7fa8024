* lovdropreg power switch array, 255 unit switches in binary groups
.subckt switch_array gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 vin vout

* group 0, 1 unit
xg0u0 gate0 vin vout switch_unit

* group 1, 2 units
xg1u0 gate1 vin vout switch_unit
xg1u1 gate1 vin vout switch_unit

* group 2, 4 units
xg2u0 gate2 vin vout switch_unit
xg2u1 gate2 vin vout switch_unit
xg2u2 gate2 vin vout switch_unit
xg2u3 gate2 vin vout switch_unit

* group 3, 8 units
xg3u0 gate3 vin vout switch_unit
xg3u1 gate3 vin vout switch_unit
xg3u2 gate3 vin vout switch_unit
xg3u3 gate3 vin vout switch_unit
xg3u4 gate3 vin vout switch_unit
xg3u5 gate3 vin vout switch_unit
xg3u6 gate3 vin vout switch_unit
xg3u7 gate3 vin vout switch_unit

* group 4, 16 units
xg4u0 gate4 vin vout switch_unit
xg4u1 gate4 vin vout switch_unit
xg4u2 gate4 vin vout switch_unit
xg4u3 gate4 vin vout switch_unit
xg4u4 gate4 vin vout switch_unit
xg4u5 gate4 vin vout switch_unit
xg4u6 gate4 vin vout switch_unit
xg4u7 gate4 vin vout switch_unit
xg4u8 gate4 vin vout switch_unit
xg4u9 gate4 vin vout switch_unit
xg4u10 gate4 vin vout switch_unit
xg4u11 gate4 vin vout switch_unit
xg4u12 gate4 vin vout switch_unit
xg4u13 gate4 vin vout switch_unit
xg4u14 gate4 vin vout switch_unit
xg4u15 gate4 vin vout switch_unit

* group 5, 32 units
xg5u0 gate5 vin vout switch_unit
xg5u1 gate5 vin vout switch_unit
xg5u2 gate5 vin vout switch_unit
xg5u3 gate5 vin vout switch_unit
xg5u4 gate5 vin vout switch_unit
xg5u5 gate5 vin vout switch_unit
xg5u6 gate5 vin vout switch_unit
xg5u7 gate5 vin vout switch_unit
xg5u8 gate5 vin vout switch_unit
xg5u9 gate5 vin vout switch_unit
xg5u10 gate5 vin vout switch_unit
xg5u11 gate5 vin vout switch_unit
xg5u12 gate5 vin vout switch_unit
xg5u13 gate5 vin vout switch_unit
xg5u14 gate5 vin vout switch_unit
xg5u15 gate5 vin vout switch_unit
xg5u16 gate5 vin vout switch_unit
xg5u17 gate5 vin vout switch_unit
xg5u18 gate5 vin vout switch_unit
xg5u19 gate5 vin vout switch_unit
xg5u20 gate5 vin vout switch_unit
xg5u21 gate5 vin vout switch_unit
xg5u22 gate5 vin vout switch_unit
xg5u23 gate5 vin vout switch_unit
xg5u24 gate5 vin vout switch_unit
xg5u25 gate5 vin vout switch_unit
xg5u26 gate5 vin vout switch_unit
xg5u27 gate5 vin vout switch_unit
xg5u28 gate5 vin vout switch_unit
xg5u29 gate5 vin vout switch_unit
xg5u30 gate5 vin vout switch_unit
xg5u31 gate5 vin vout switch_unit

* group 6, 64 units
xg6u0 gate6 vin vout switch_unit
xg6u1 gate6 vin vout switch_unit
xg6u2 gate6 vin vout switch_unit
xg6u3 gate6 vin vout switch_unit
xg6u4 gate6 vin vout switch_unit
xg6u5 gate6 vin vout switch_unit
xg6u6 gate6 vin vout switch_unit
xg6u7 gate6 vin vout switch_unit
xg6u8 gate6 vin vout switch_unit
xg6u9 gate6 vin vout switch_unit
xg6u10 gate6 vin vout switch_unit
xg6u11 gate6 vin vout switch_unit
xg6u12 gate6 vin vout switch_unit
xg6u13 gate6 vin vout switch_unit
xg6u14 gate6 vin vout switch_unit
xg6u15 gate6 vin vout switch_unit
xg6u16 gate6 vin vout switch_unit
xg6u17 gate6 vin vout switch_unit
xg6u18 gate6 vin vout switch_unit
xg6u19 gate6 vin vout switch_unit
xg6u20 gate6 vin vout switch_unit
xg6u21 gate6 vin vout switch_unit
xg6u22 gate6 vin vout switch_unit
xg6u23 gate6 vin vout switch_unit
xg6u24 gate6 vin vout switch_unit
xg6u25 gate6 vin vout switch_unit
xg6u26 gate6 vin vout switch_unit
xg6u27 gate6 vin vout switch_unit
xg6u28 gate6 vin vout switch_unit
xg6u29 gate6 vin vout switch_unit
xg6u30 gate6 vin vout switch_unit
xg6u31 gate6 vin vout switch_unit
xg6u32 gate6 vin vout switch_unit
xg6u33 gate6 vin vout switch_unit
xg6u34 gate6 vin vout switch_unit
xg6u35 gate6 vin vout switch_unit
xg6u36 gate6 vin vout switch_unit
xg6u37 gate6 vin vout switch_unit
xg6u38 gate6 vin vout switch_unit
xg6u39 gate6 vin vout switch_unit
xg6u40 gate6 vin vout switch_unit
xg6u41 gate6 vin vout switch_unit
xg6u42 gate6 vin vout switch_unit
xg6u43 gate6 vin vout switch_unit
xg6u44 gate6 vin vout switch_unit
xg6u45 gate6 vin vout switch_unit
xg6u46 gate6 vin vout switch_unit
xg6u47 gate6 vin vout switch_unit
xg6u48 gate6 vin vout switch_unit
xg6u49 gate6 vin vout switch_unit
xg6u50 gate6 vin vout switch_unit
xg6u51 gate6 vin vout switch_unit
xg6u52 gate6 vin vout switch_unit
xg6u53 gate6 vin vout switch_unit
xg6u54 gate6 vin vout switch_unit
xg6u55 gate6 vin vout switch_unit
xg6u56 gate6 vin vout switch_unit
xg6u57 gate6 vin vout switch_unit
xg6u58 gate6 vin vout switch_unit
xg6u59 gate6 vin vout switch_unit
xg6u60 gate6 vin vout switch_unit
xg6u61 gate6 vin vout switch_unit
xg6u62 gate6 vin vout switch_unit
xg6u63 gate6 vin vout switch_unit

* group 7, 128 units
xg7u0 gate7 vin vout switch_unit
xg7u1 gate7 vin vout switch_unit
xg7u2 gate7 vin vout switch_unit
xg7u3 gate7 vin vout switch_unit
xg7u4 gate7 vin vout switch_unit
xg7u5 gate7 vin vout switch_unit
xg7u6 gate7 vin vout switch_unit
xg7u7 gate7 vin vout switch_unit
xg7u8 gate7 vin vout switch_unit
xg7u9 gate7 vin vout switch_unit
xg7u10 gate7 vin vout switch_unit
xg7u11 gate7 vin vout switch_unit
xg7u12 gate7 vin vout switch_unit
xg7u13 gate7 vin vout switch_unit
xg7u14 gate7 vin vout switch_unit
xg7u15 gate7 vin vout switch_unit
xg7u16 gate7 vin vout switch_unit
xg7u17 gate7 vin vout switch_unit
xg7u18 gate7 vin vout switch_unit
xg7u19 gate7 vin vout switch_unit
xg7u20 gate7 vin vout switch_unit
xg7u21 gate7 vin vout switch_unit
xg7u22 gate7 vin vout switch_unit
xg7u23 gate7 vin vout switch_unit
xg7u24 gate7 vin vout switch_unit
xg7u25 gate7 vin vout switch_unit
xg7u26 gate7 vin vout switch_unit
xg7u27 gate7 vin vout switch_unit
xg7u28 gate7 vin vout switch_unit
xg7u29 gate7 vin vout switch_unit
xg7u30 gate7 vin vout switch_unit
xg7u31 gate7 vin vout switch_unit
xg7u32 gate7 vin vout switch_unit
xg7u33 gate7 vin vout switch_unit
xg7u34 gate7 vin vout switch_unit
xg7u35 gate7 vin vout switch_unit
xg7u36 gate7 vin vout switch_unit
xg7u37 gate7 vin vout switch_unit
xg7u38 gate7 vin vout switch_unit
xg7u39 gate7 vin vout switch_unit
xg7u40 gate7 vin vout switch_unit
xg7u41 gate7 vin vout switch_unit
xg7u42 gate7 vin vout switch_unit
xg7u43 gate7 vin vout switch_unit
xg7u44 gate7 vin vout switch_unit
xg7u45 gate7 vin vout switch_unit
xg7u46 gate7 vin vout switch_unit
xg7u47 gate7 vin vout switch_unit
xg7u48 gate7 vin vout switch_unit
xg7u49 gate7 vin vout switch_unit
xg7u50 gate7 vin vout switch_unit
xg7u51 gate7 vin vout switch_unit
xg7u52 gate7 vin vout switch_unit
xg7u53 gate7 vin vout switch_unit
xg7u54 gate7 vin vout switch_unit
xg7u55 gate7 vin vout switch_unit
xg7u56 gate7 vin vout switch_unit
xg7u57 gate7 vin vout switch_unit
xg7u58 gate7 vin vout switch_unit
xg7u59 gate7 vin vout switch_unit
xg7u60 gate7 vin vout switch_unit
xg7u61 gate7 vin vout switch_unit
xg7u62 gate7 vin vout switch_unit
xg7u63 gate7 vin vout switch_unit
xg7u64 gate7 vin vout switch_unit
xg7u65 gate7 vin vout switch_unit
xg7u66 gate7 vin vout switch_unit
xg7u67 gate7 vin vout switch_unit
xg7u68 gate7 vin vout switch_unit
xg7u69 gate7 vin vout switch_unit
xg7u70 gate7 vin vout switch_unit
xg7u71 gate7 vin vout switch_unit
xg7u72 gate7 vin vout switch_unit
xg7u73 gate7 vin vout switch_unit
xg7u74 gate7 vin vout switch_unit
xg7u75 gate7 vin vout switch_unit
xg7u76 gate7 vin vout switch_unit
xg7u77 gate7 vin vout switch_unit
xg7u78 gate7 vin vout switch_unit
xg7u79 gate7 vin vout switch_unit
xg7u80 gate7 vin vout switch_unit
xg7u81 gate7 vin vout switch_unit
xg7u82 gate7 vin vout switch_unit
xg7u83 gate7 vin vout switch_unit
xg7u84 gate7 vin vout switch_unit
xg7u85 gate7 vin vout switch_unit
xg7u86 gate7 vin vout switch_unit
xg7u87 gate7 vin vout switch_unit
xg7u88 gate7 vin vout switch_unit
xg7u89 gate7 vin vout switch_unit
xg7u90 gate7 vin vout switch_unit
xg7u91 gate7 vin vout switch_unit
xg7u92 gate7 vin vout switch_unit
xg7u93 gate7 vin vout switch_unit
xg7u94 gate7 vin vout switch_unit
xg7u95 gate7 vin vout switch_unit
xg7u96 gate7 vin vout switch_unit
xg7u97 gate7 vin vout switch_unit
xg7u98 gate7 vin vout switch_unit
xg7u99 gate7 vin vout switch_unit
xg7u100 gate7 vin vout switch_unit
xg7u101 gate7 vin vout switch_unit
xg7u102 gate7 vin vout switch_unit
xg7u103 gate7 vin vout switch_unit
xg7u104 gate7 vin vout switch_unit
xg7u105 gate7 vin vout switch_unit
xg7u106 gate7 vin vout switch_unit
xg7u107 gate7 vin vout switch_unit
xg7u108 gate7 vin vout switch_unit
xg7u109 gate7 vin vout switch_unit
xg7u110 gate7 vin vout switch_unit
xg7u111 gate7 vin vout switch_unit
xg7u112 gate7 vin vout switch_unit
xg7u113 gate7 vin vout switch_unit
xg7u114 gate7 vin vout switch_unit
xg7u115 gate7 vin vout switch_unit
xg7u116 gate7 vin vout switch_unit
xg7u117 gate7 vin vout switch_unit
xg7u118 gate7 vin vout switch_unit
xg7u119 gate7 vin vout switch_unit
xg7u120 gate7 vin vout switch_unit
xg7u121 gate7 vin vout switch_unit
xg7u122 gate7 vin vout switch_unit
xg7u123 gate7 vin vout switch_unit
xg7u124 gate7 vin vout switch_unit
xg7u125 gate7 vin vout switch_unit
xg7u126 gate7 vin vout switch_unit
xg7u127 gate7 vin vout switch_unit

.ends switch_array
