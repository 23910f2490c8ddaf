* bitline figures of brl_array16 for the hand check of the split time: the capacitance of BL[15] and the
* read current of the cell on word line 15 in bit column 15

.param edge=50p

* on the "rc" extraction sparse 1.3 had not finished the first steps after 12 minutes, where klu took about 4;
* on "c" the column bench gave the same split time with both at tt, in 19 s with klu and 24 s with sparse
.options klu
.param sink=20u

* the cells are powered up after the operating point, which would find 324 unset latches at q = qb
vvdd vdd 0 {vdd}
vvddc vddc 0 pwl(0 0 0.1n {vdd})

* array
xarray wbg wbg wbg wbg wbg wbg wbg wbg wbg wbg wbg wbg wbg wbg wbg wcut bl0 bl1 bl2 bl3 bl4 bl5 bl6
+ bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10
+ blb11 blb12 blb13 blb14 blb15 pch_b tpch tpch_b vt vddc vdd 0 brl_array16

* test switches off, TPCH low and TPCH_B high
* VT is at 0 V through the generator's 600 ohm, the largest drain-source voltage across the off switches
vtpch tpch 0 0
vtpchb tpch_b 0 {vdd}
rvt vt vt_gen 600
vvt vt_gen 0 0

* write drivers: background q = 1 on word lines 0 to 14, q = 0 in the cell under test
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
vwen wen 0 pwl(0 {vdd} 1.7n {vdd} '1.7n+edge' 0)
vdbl dbl 0 pwl(0 0 0.1n {vdd} 0.9n {vdd} '0.9n+edge' 0)
vdblb dblb 0 pwl(0 0 0.9n 0 '0.9n+edge' {vdd})
vwbg wbg 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 0.8n {vdd} '0.8n+edge' 0)
vwcut wcut 0 pwl(0 0 1n 0 '1n+edge' {vdd} 1.6n {vdd} '1.6n+edge' 0 3.6n 0 '3.6n+edge' {vdd})
vpch pch_b 0 pwl(0 0 0.1n {vdd} 1.8n {vdd} '1.8n+edge' 0 2.4n 0 '2.4n+edge' {vdd})

* capacitance: a fixed current out of BL[15], word lines low, from 2.6 ns
isink bl15 0 pwl(0 0 2.6n 0 '2.6n+edge' {sink} 2.9n {sink} '2.9n+edge' 0)

* read current: BL[15] held at VDD through a meter from 3.2 ns, word line 15 high from 3.6 ns
.model meter sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
shold bl15 held hold 0 meter
vhold hold 0 pwl(0 0 3.2n 0 '3.2n+edge' {vdd})
vheld held 0 {vdd}

.tran 5p 4.6n 0 50p

.meas tran start when v(bl15)='vdd-0.02' fall=1 from=2.6n to=2.95n
.meas tran stop when v(bl15)='vdd-0.12' fall=1 from=2.6n to=2.95n
.meas tran bl_cap_ff param='sink*(stop-start)/0.1*1e15'
.meas tran read_ua find i(vheld) at=4.5n
.meas tran cell_read_ua param='-read_ua*1e6'

.end
