* precharge bench: every bitline of brl_array16 from 0 V to within 10 mV of VDD, with 40 fF more on each
* all BL low first, then all BLB low; the drivers open as PCH_B falls

.param edge=50p

* on the "rc" extraction sparse 1.3 had not finished the first steps after 12 minutes, where klu took about 4;
* on "c" the column bench gave the same split time with both at tt, in 19 s with klu and 24 s with sparse
.options klu

* the cells are powered up after the operating point, which would find 324 unset latches at q = qb
vvdd vdd 0 {vdd}
vvddc vddc 0 pwl(0 0 0.1n {vdd})

* array, word lines low
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13
+ bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pch_b tpch tpch_b vt vddc vdd 0 brl_array16

* test switches off, TPCH low and TPCH_B high
* VT is at 0 V through the generator's 600 ohm, the largest drain-source voltage across the off switches
vtpch tpch 0 0
vtpchb tpch_b 0 {vdd}
rvt vt vt_gen 600
vvt vt_gen 0 0

* 40 fF more on each bitline (row precharge_time), at the far end from the precharge
cbl0 bl0 0 40f
cblb0 blb0 0 40f
cbl1 bl1 0 40f
cblb1 blb1 0 40f
cbl2 bl2 0 40f
cblb2 blb2 0 40f
cbl3 bl3 0 40f
cblb3 blb3 0 40f
cbl4 bl4 0 40f
cblb4 blb4 0 40f
cbl5 bl5 0 40f
cblb5 blb5 0 40f
cbl6 bl6 0 40f
cblb6 blb6 0 40f
cbl7 bl7 0 40f
cblb7 blb7 0 40f
cbl8 bl8 0 40f
cblb8 blb8 0 40f
cbl9 bl9 0 40f
cblb9 blb9 0 40f
cbl10 bl10 0 40f
cblb10 blb10 0 40f
cbl11 bl11 0 40f
cblb11 blb11 0 40f
cbl12 bl12 0 40f
cblb12 blb12 0 40f
cbl13 bl13 0 40f
cblb13 blb13 0 40f
cbl14 bl14 0 40f
cblb14 blb14 0 40f
cbl15 bl15 0 40f
cblb15 blb15 0 40f

* bitline drivers
.model wdrv sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
sbl0 bl0 dbl wen 0 wdrv
sblb0 blb0 dblb wen 0 wdrv
sbl1 bl1 dbl wen 0 wdrv
sblb1 blb1 dblb wen 0 wdrv
sbl2 bl2 dbl wen 0 wdrv
sblb2 blb2 dblb wen 0 wdrv
sbl3 bl3 dbl wen 0 wdrv
sblb3 blb3 dblb wen 0 wdrv
sbl4 bl4 dbl wen 0 wdrv
sblb4 blb4 dblb wen 0 wdrv
sbl5 bl5 dbl wen 0 wdrv
sblb5 blb5 dblb wen 0 wdrv
sbl6 bl6 dbl wen 0 wdrv
sblb6 blb6 dblb wen 0 wdrv
sbl7 bl7 dbl wen 0 wdrv
sblb7 blb7 dblb wen 0 wdrv
sbl8 bl8 dbl wen 0 wdrv
sblb8 blb8 dblb wen 0 wdrv
sbl9 bl9 dbl wen 0 wdrv
sblb9 blb9 dblb wen 0 wdrv
sbl10 bl10 dbl wen 0 wdrv
sblb10 blb10 dblb wen 0 wdrv
sbl11 bl11 dbl wen 0 wdrv
sblb11 blb11 dblb wen 0 wdrv
sbl12 bl12 dbl wen 0 wdrv
sblb12 blb12 dblb wen 0 wdrv
sbl13 bl13 dbl wen 0 wdrv
sblb13 blb13 dblb wen 0 wdrv
sbl14 bl14 dbl wen 0 wdrv
sblb14 blb14 dblb wen 0 wdrv
sbl15 bl15 dbl wen 0 wdrv
sblb15 blb15 dblb wen 0 wdrv
vwen wen 0 pwl(0 {vdd} 0.5n {vdd} '0.5n+edge' 0 2n 0 '2n+edge' {vdd} 2.5n {vdd} '2.5n+edge' 0)
vdbl dbl 0 pwl(0 0 2n 0 '2n+edge' {vdd})
vdblb dblb 0 pwl(0 0 0.1n {vdd} 2n {vdd} '2n+edge' 0)
vpch pch_b 0 pwl(0 0 0.1n {vdd} 0.5n {vdd} '0.5n+edge' 0 2n 0 '2n+edge' {vdd} 2.5n {vdd} '2.5n+edge' 0)

.tran 5p 4n 0 50p

* the last bitline of each phase to reach VDD - 10 mV, from PCH_B falling
.meas tran bl0_at when v(bl0)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl1_at when v(bl1)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl2_at when v(bl2)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl3_at when v(bl3)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl4_at when v(bl4)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl5_at when v(bl5)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl6_at when v(bl6)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl7_at when v(bl7)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl8_at when v(bl8)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl9_at when v(bl9)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl10_at when v(bl10)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl11_at when v(bl11)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl12_at when v(bl12)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl13_at when v(bl13)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl14_at when v(bl14)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran bl15_at when v(bl15)='vdd-0.01' rise=1 from=0.5n to=2n
.meas tran first_pch when v(pch_b)='vdd/2' fall=1 from=0.4n to=2n
.meas tran first_last param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(bl0_at,bl1_at),bl2_at),bl3_at),bl4_at),bl5_at),bl6_at),bl7_at),bl8_at),bl9_at),bl10_at),bl11_at),bl12_at),bl13_at),bl14_at),bl15_at)'
.meas tran first_ns param='(first_last-first_pch)*1e9'
.meas tran blb0_at when v(blb0)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb1_at when v(blb1)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb2_at when v(blb2)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb3_at when v(blb3)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb4_at when v(blb4)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb5_at when v(blb5)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb6_at when v(blb6)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb7_at when v(blb7)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb8_at when v(blb8)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb9_at when v(blb9)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb10_at when v(blb10)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb11_at when v(blb11)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb12_at when v(blb12)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb13_at when v(blb13)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb14_at when v(blb14)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran blb15_at when v(blb15)='vdd-0.01' rise=1 from=2.5n to=4n
.meas tran second_pch when v(pch_b)='vdd/2' fall=1 from=2.4n to=4n
.meas tran second_last param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(blb0_at,blb1_at),blb2_at),blb3_at),blb4_at),blb5_at),blb6_at),blb7_at),blb8_at),blb9_at),blb10_at),blb11_at),blb12_at),blb13_at),blb14_at),blb15_at)'
.meas tran second_ns param='(second_last-second_pch)*1e9'
.meas tran precharge_ns param='max(first_ns,second_ns)'

.end
