* ideal stand-in of brl_tvgen for the block bench's tests
* 64 units of 20 ohm from VDDT to VSST, closed switches of 1 mohm, 50 ohm from the multiplexer to VT and 30 ohm
* from VT to VDDC; offset_mv moves VT at one code of one mode (0 cell supply, 1 bitline), and bitline mode has no
* operating point at stuck_code
.param offset_mv=0 offset_mode=0 offset_code=4 stuck_code=-1

.subckt brl_tvgen CODE[0] CODE[1] CODE[2] TEST MODE VT VDDC VDDT VSST VDD VSS
.model closed sw vt=0.5 vh=0 ron=1m roff=1e12

* ladder and enable
r64 VDDT tap63 20
r63 tap63 tap62 20
r62 tap62 tap61 20
r61 tap61 tap60 20
r60 tap60 tap59 20
r59 tap59 tap58 20
r58 tap58 tap57 20
r57 tap57 tap56 20
r56 tap56 tap55 20
r55 tap55 tap54 20
r54 tap54 tap53 20
r53 tap53 tap52 20
r52 tap52 tap51 20
r51 tap51 tap50 20
r50 tap50 tap49 20
r49 tap49 tap48 20
r48 tap48 tap47 20
r47 tap47 tap46 20
r46 tap46 tap45 20
r45 tap45 tap44 20
r44 tap44 tap43 20
r43 tap43 tap42 20
r42 tap42 tap41 20
r41 tap41 tap40 20
r40 tap40 tap39 20
r39 tap39 tap38 20
r38 tap38 tap37 20
r37 tap37 tap36 20
r36 tap36 tap35 20
r35 tap35 tap34 20
r34 tap34 tap33 20
r33 tap33 tap32 20
r32 tap32 tap31 20
r31 tap31 tap30 20
r30 tap30 tap29 20
r29 tap29 tap28 20
r28 tap28 tap27 20
r27 tap27 tap26 20
r26 tap26 tap25 20
r25 tap25 tap24 20
r24 tap24 tap23 20
r23 tap23 tap22 20
r22 tap22 tap21 20
r21 tap21 tap20 20
r20 tap20 tap19 20
r19 tap19 tap18 20
r18 tap18 tap17 20
r17 tap17 tap16 20
r16 tap16 tap15 20
r15 tap15 tap14 20
r14 tap14 tap13 20
r13 tap13 tap12 20
r12 tap12 tap11 20
r11 tap11 tap10 20
r10 tap10 tap9 20
r9 tap9 tap8 20
r8 tap8 tap7 20
r7 tap7 tap6 20
r6 tap6 tap5 20
r5 tap5 tap4 20
r4 tap4 tap3 20
r3 tap3 tap2 20
r2 tap2 tap1 20
r1 tap1 tap0 20
sen tap0 VSST TEST VSS closed

* decoder
bnumber number VSS v='(v(CODE[0],VSS) > 0.6) + 2*(v(CODE[1],VSS) > 0.6) + 4*(v(CODE[2],VSS) > 0.6)'
bbitline bitline VSS v='v(MODE,VSS) > 0.6'
bselcs0 selcs0 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 0) < 0.5)'
bselcs1 selcs1 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 1) < 0.5)'
bselcs2 selcs2 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 2) < 0.5)'
bselcs3 selcs3 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 3) < 0.5)'
bselcs4 selcs4 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 4) < 0.5)'
bselcs5 selcs5 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 5) < 0.5)'
bselcs6 selcs6 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 6) < 0.5)'
bselcs7 selcs7 VSS v='(v(bitline,VSS) < 0.5)*(abs(v(number,VSS) - 7) < 0.5)'
bselbl0 selbl0 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 0) < 0.5)'
bselbl1 selbl1 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 1) < 0.5)'
bselbl2 selbl2 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 2) < 0.5)'
bselbl3 selbl3 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 3) < 0.5)'
bselbl4 selbl4 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 4) < 0.5)'
bselbl5 selbl5 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 5) < 0.5)'
bselbl6 selbl6 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 6) < 0.5)'
bselbl7 selbl7 VSS v='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - 7) < 0.5)'

* multiplexer
scs0 tap49 mux selcs0 VSS closed
scs1 tap48 mux selcs1 VSS closed
scs2 tap47 mux selcs2 VSS closed
scs3 tap46 mux selcs3 VSS closed
scs4 tap45 mux selcs4 VSS closed
scs5 tap44 mux selcs5 VSS closed
scs6 tap43 mux selcs6 VSS closed
scs7 tap42 mux selcs7 VSS closed
sbl0 tap28 mux selbl0 VSS closed
sbl1 tap26 mux selbl1 VSS closed
sbl2 tap24 mux selbl2 VSS closed
sbl3 tap22 mux selbl3 VSS closed
sbl4 tap20 mux selbl4 VSS closed
sbl5 tap18 mux selbl5 VSS closed
sbl6 tap16 mux selbl6 VSS closed
sbl7 tap14 mux selbl7 VSS closed
rseries mux shifted 50
boffset VT shifted v='offset_mv*1e-3*(abs(v(bitline,VSS) - offset_mode) < 0.5)*(abs(v(number,VSS) - offset_code) < 0.5)'

* VDDC from VT in cell-supply mode, from VDD in bitline mode
rsupply VT joined 30
scell joined VDDC celloff VSS closed
bcelloff celloff VSS v='1 - v(bitline,VSS)'
shead VDD VDDC bitline VSS closed

* a node whose current has no zero at stuck_code of bitline mode, so there is no DC solution there; its 1 F keeps
* it within 10 nV over the 10 us of a transient operating point
bstuck trap VSS i='(v(bitline,VSS) > 0.5)*(abs(v(number,VSS) - stuck_code) < 0.5) ? 1m*(1 + v(trap,VSS)*v(trap,VSS)) : v(trap,VSS)/1k'
ctrap trap VSS 1
.ends brl_tvgen
