* column bench: split time of bit column 15 read on word line 15 of brl_array16
* the cell under test holds the value opposite to the other 15 cells of its column; both values are read

.param edge=50p

* on the "rc" extraction sparse 1.3 had not finished the first steps after 12 minutes, where klu took about 4;
* on "c" the column bench gave the same split time with both at tt, in 19 s with klu and 24 s with sparse
.options klu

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

* write drivers: every bitline through a switch to the data lines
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
vwen wen 0 pwl(0 {vdd} 1.7n {vdd} '1.7n+edge' 0 3.4n 0 '3.4n+edge' {vdd} 5n {vdd} '5n+edge' 0)
vdbl dbl 0 pwl(0 0 0.1n {vdd} 0.9n {vdd} '0.9n+edge' 0 3.4n 0 4.2n 0 '4.2n+edge' {vdd})
vdblb dblb 0 pwl(0 0 0.9n 0 '0.9n+edge' {vdd} 3.4n {vdd} 4.2n {vdd} '4.2n+edge' 0)

* word lines: 15 background rows written together, then the cell under test; reads at 2.6 and 5.9 ns
vwbg wbg 0 pwl(0 0 0.2n 0 '0.2n+edge' {vdd} 0.8n {vdd} '0.8n+edge' 0 3.5n 0 '3.5n+edge' {vdd} 4.1n {vdd} '4.1n+edge' 0)
vwcut wcut 0 pwl(0 0 1n 0 '1n+edge' {vdd} 1.6n {vdd} '1.6n+edge' 0
+ 2.6n 0 '2.6n+edge' {vdd} 3.3n {vdd} '3.3n+edge' 0
+ 4.3n 0 '4.3n+edge' {vdd} 4.9n {vdd} '4.9n+edge' 0
+ 5.9n 0 '5.9n+edge' {vdd} 6.6n {vdd} '6.6n+edge' 0)

* precharge, released 0.15 ns before each read
vpch pch_b 0 pwl(0 0 0.1n {vdd} 1.8n {vdd} '1.8n+edge' 0 2.4n 0 '2.4n+edge' {vdd}
+ 5.1n {vdd} '5.1n+edge' 0 5.7n 0 '5.7n+edge' {vdd})

* split of the accessed column at its pins, each in the sense of the value read
bzero zero_split 0 v=v(blb15)-v(bl15)
bone one_split 0 v=v(bl15)-v(blb15)

* the accessed column's higher bitline above VDD
bpeak bl_peak 0 v=max(v(bl15),v(blb15))-v(vdd)

.tran 5p 6.8n 0 50p

* a read that never reaches 100 mV of split leaves its measure failed, and the figure with it
.meas tran wl_zero when v(wcut)={vdd/2} rise=1 from=2.5n to=3.3n
.meas tran split_zero when v(zero_split)=0.1 rise=1 from=2.5n to=3.3n
.meas tran wl_one when v(wcut)={vdd/2} rise=1 from=5.8n to=6.6n
.meas tran split_one when v(one_split)=0.1 rise=1 from=5.8n to=6.6n
.meas tran zero_ns param='(split_zero-wl_zero)*1e9'
.meas tran one_ns param='(split_one-wl_one)*1e9'
.meas tran split_time_ns param='max(zero_ns,one_ns)'

* bitline step as PCH_B rises, before each read's word line rises
.meas tran step_zero max v(bl_peak) from=2.4n to=2.6n
.meas tran step_one max v(bl_peak) from=5.7n to=5.9n
.meas tran bl_step_mv param='max(step_zero,step_one)*1e3'

.end
