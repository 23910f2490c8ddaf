* tvgen block bench: brl_tvgen alone, the voltage at the point of use for each code of both modes, in DC
* cell-supply mode reads VDDC and bitline mode VT, against the ideal ratio of the code's tap times 1.2 V

* DC current of the 32 bitlines through the test switches in bitline mode, drawn out of VT (negative: into VT),
* the worst over the eight codes of the switch study's placed run (doc/tvgen.rst, Block bench); at ss_cold it is
* code 0's bitlines still settling, as the leakage there is a few pA
.param bl_load_tt=-0.9764n
.param bl_load_ss_cold=-3.615n
.param bl_load_ss_hot=-14.35n
.param bl_load_ff_cold=-0.5115n
.param bl_load_ff_hot=-258.9n

* the corner, from the temperature and the kit's rppd sheet resistance (234, 260 and 286 ohm at bcs, typ and wcs,
* which the corners pair with ff, tt and ss); any other pair gives 0 and voids the run, so that VT never carries
* another corner's current
.param wcs='rsh_rppd > 273' bcs='rsh_rppd < 247' typ='1 - wcs - bcs'
bcorner corner 0 v='(abs(temper - 27) < 1)*typ + (abs(temper + 40) < 1)*(2*wcs + 4*bcs) + (abs(temper - 125) < 1)*(3*wcs + 5*bcs)'

xdut code0 code1 code2 test mode vt vddc vddt vsst vdd 0 brl_tvgen

* supplies at the block's pins
vvddt vddt 0 {vdd}
vvsst vsst 0 0
vvdd vdd 0 {vdd}

* TEST high; MODE and the code bits are VDD times a gain of 0 or 1, which the loops alter
vtest test 0 {vdd}
emode mode 0 vdd 0 0
ecode0 code0 0 vdd 0 0
ecode1 code1 0 vdd 0 0
ecode2 code2 0 vdd 0 0

* loads: the worst cell load on VDDC (ff_hot), hold leakage of the array and the cells of the asserted word
* line, and the bitlines on VT in bitline mode
icells vddc 0 7.4u
bbitline vt 0 i='(v(mode) > vdd/2)*(v(corner) < 1.5 ? bl_load_tt : v(corner) < 2.5 ? bl_load_ss_cold : v(corner) < 3.5 ? bl_load_ss_hot : v(corner) < 4.5 ? bl_load_ff_cold : bl_load_ff_hot)'

* 10 uA more at the point of use, for the Thevenin resistance
iextracs vddc 0 0
iextrabl vt 0 0

* at ss_cold some operating points of the rppd ladder stop on a singular matrix at the resistors' inner nodes,
* which gmin and source stepping do not get past; 1 Tohm from every node to ground does, at under 1 pA a node
.options rshunt=1e12

* the "rc" extraction has some 3,600 resistors: an operating point takes 2 s with klu and 18 s without
.options klu

.control
* an operating point that fails ends ngspice here, before any figure is printed; the transient that ngspice
* tries last is switched off (step 0), as its end state need not be a DC solution
set strict_errorhandling
optran 1 1 1 0 10u 0

let index = vector(8)
let cs = vector(8)
let bl = vector(8)
let cs_rth = vector(8)
let bl_rth = vector(8)
let cs_target = (49 - index)/64*1.2
let bl_target = (28 - 2*index)/64*1.2

* cell-supply mode, then bitline mode
foreach n 0 1 2 3 4 5 6 7
  let bit = $n - 2*floor($n/2)
  alter ecode0 gain=$&bit
  let bit = floor($n/2) - 2*floor($n/4)
  alter ecode1 gain=$&bit
  let bit = floor($n/4)
  alter ecode2 gain=$&bit
  op
  if v(corner) < 0.5
    echo "Error: the temperature and rppd sheet resistance match none of the five corners"
    quit 1
  end
  let cs[$n] = v(vddc)
  alter emode gain=1
  op
  let bl[$n] = v(vt)
  alter emode gain=0
end

* Thevenin resistance at both ends of each window
foreach n 0 7
  let bit = $n/7
  alter ecode0 gain=$&bit
  alter ecode1 gain=$&bit
  alter ecode2 gain=$&bit
  alter iextracs dc=10u
  op
  let cs_rth[$n] = (cs[$n] - v(vddc))/10u
  alter iextracs dc=0
  alter emode gain=1
  alter iextrabl dc=10u
  op
  let bl_rth[$n] = (bl[$n] - v(vt))/10u
  alter iextrabl dc=0
  alter emode gain=0
end

* figures
let cs_error = vecmax(abs(cs - cs_target))
let bl_error = vecmax(abs(bl - bl_target))
let cs_step = vecmin(abs(cs[0,6] - cs[1,7]))
let bl_step = vecmin(abs(bl[0,6] - bl[1,7]))
let block_error = cs_error
if bl_error > cs_error
  let block_error = bl_error
end
let block_step = cs_step
if bl_step < cs_step
  let block_step = bl_step
end

foreach n 0 1 2 3 4 5 6 7
  let value = cs[$n]*1e3
  echo "cs_{$n}_mv = $&value"
end
foreach n 0 1 2 3 4 5 6 7
  let value = bl[$n]*1e3
  echo "bl_{$n}_mv = $&value"
end
foreach n 0 7
  let value = cs_rth[$n]
  echo "rth_cs_{$n}_ohm = $&value"
  let value = bl_rth[$n]
  echo "rth_bl_{$n}_ohm = $&value"
end
let value = block_error*1e3
echo "block_error_mv = $&value"
let value = block_step*1e3
echo "block_step_mv = $&value"
.endc

.end
