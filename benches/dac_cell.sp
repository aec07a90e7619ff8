dac_cell: offset DAC alone, differential nonlinearity over the 32 codes
* ------------------------------------------------------------------------------
* dac_cell.sp    offset DAC differential nonlinearity
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, outputs and unit reference
* ------------------------------------------------------------------------------
vsup  vdd    0  {vdd}

* outputs held at the TIA input level; each source's current is a steered sum
vp    p      0  {vdd - 0.55}
vn    n      0  {vdd - 0.55}

* vb_dac diode as in aq_bias, eight unit fingers at 7.4 uA each
ibias vdd    vb_dac  59.2u
xmda  vb_dac vb_dac  0 0 sg13_hv_nmos w=12u l=1u ng=4 as=3.24p ad=3.24p ps=24.5u pd=24.5u
xmdb  vb_dac vb_dac  0 0 sg13_hv_nmos w=12u l=1u ng=4 as=3.24p ad=3.24p ps=24.5u pd=24.5u

* ------------------------------------------------------------------------------
* Code, two's complement
* ------------------------------------------------------------------------------
vcode code 0 0
bword word 0 v = v(code) < -0.5 ? v(code) + 32.25 : v(code) + 0.25
bd4   d4   0 v = {vdd} * floor(v(word) / 16)
bd3   d3   0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bd2   d2   0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bd1   d1   0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bd0   d0   0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))

xdac  p n d4 d3 d2 d1 d0 vb_dac vdd 0 aq_offset_dac

.control
setplot new
set store = $curplot
let idiff = vector(32)

* one operating point per code, -16 to +15
let index = 0
while index lt 32
  let code = index - 16
  alter vcode dc = $&code
  op
  set point = $curplot
  setplot $store
  let idiff[index] = {$point}.vn#branch - {$point}.vp#branch
  destroy $point
  let index = index + 1
end

* steps against the end-point LSB
let lsb = (idiff[31] - idiff[0]) / 31
let dnl_max_lsb = 0
let dnl_worst_code = 0
let index = 0
while index lt 31
  let dnl = abs((idiff[index + 1] - idiff[index]) / lsb - 1)
  if dnl gt dnl_max_lsb
    let dnl_max_lsb = dnl
    let dnl_worst_code = index - 15
  end
  let index = index + 1
end

let lsb_ua = lsb * 1e6
print dnl_max_lsb lsb_ua dnl_worst_code
.endc
.end
