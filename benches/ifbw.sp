ifbw: whole macro, RF tones on the 1 GHz grid from 241 to 288 GHz
* ------------------------------------------------------------------------------
* ifbw.sp    IF response of I and Q from one multitone run
* ------------------------------------------------------------------------------
* All 48 tones run at once, with Schroeder phases to hold the crest factor
* down, and each IF product is read over one whole 1 ns IF period.

.include benches/macro_fixture.sp
.include benches/macro_nodesets.inc

.param prf_dbm = -40
.param at      = {0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}

* ------------------------------------------------------------------------------
* Tone chain, differential about ground
* ------------------------------------------------------------------------------

vt00  t00  0  0
vt01  t00  t01  sin(0 {at} {flo + 1e9} 0 0 0.0)
vt02  t01  t02  sin(0 {at} {flo + 2e9} 0 0 352.5)
vt03  t02  t03  sin(0 {at} {flo + 3e9} 0 0 337.5)
vt04  t03  t04  sin(0 {at} {flo + 4e9} 0 0 315.0)
vt05  t04  t05  sin(0 {at} {flo + 5e9} 0 0 285.0)
vt06  t05  t06  sin(0 {at} {flo + 6e9} 0 0 247.5)
vt07  t06  t07  sin(0 {at} {flo + 7e9} 0 0 202.5)
vt08  t07  t08  sin(0 {at} {flo + 8e9} 0 0 150.0)
vt09  t08  t09  sin(0 {at} {flo + 9e9} 0 0 90.0)
vt10  t09  t10  sin(0 {at} {flo + 10e9} 0 0 22.5)
vt11  t10  t11  sin(0 {at} {flo + 11e9} 0 0 307.5)
vt12  t11  t12  sin(0 {at} {flo + 12e9} 0 0 225.0)
vt13  t12  t13  sin(0 {at} {flo + 13e9} 0 0 135.0)
vt14  t13  t14  sin(0 {at} {flo + 14e9} 0 0 37.5)
vt15  t14  t15  sin(0 {at} {flo + 15e9} 0 0 292.5)
vt16  t15  t16  sin(0 {at} {flo + 16e9} 0 0 180.0)
vt17  t16  t17  sin(0 {at} {flo + 17e9} 0 0 60.0)
vt18  t17  t18  sin(0 {at} {flo + 18e9} 0 0 292.5)
vt19  t18  t19  sin(0 {at} {flo + 19e9} 0 0 157.5)
vt20  t19  t20  sin(0 {at} {flo + 20e9} 0 0 15.0)
vt21  t20  t21  sin(0 {at} {flo + 21e9} 0 0 225.0)
vt22  t21  t22  sin(0 {at} {flo + 22e9} 0 0 67.5)
vt23  t22  t23  sin(0 {at} {flo + 23e9} 0 0 262.5)
vt24  t23  t24  sin(0 {at} {flo + 24e9} 0 0 90.0)
vt25  t24  t25  sin(0 {at} {flo + 25e9} 0 0 270.0)
vt26  t25  t26  sin(0 {at} {flo + 26e9} 0 0 82.5)
vt27  t26  t27  sin(0 {at} {flo + 27e9} 0 0 247.5)
vt28  t27  t28  sin(0 {at} {flo + 28e9} 0 0 45.0)
vt29  t28  t29  sin(0 {at} {flo + 29e9} 0 0 195.0)
vt30  t29  t30  sin(0 {at} {flo + 30e9} 0 0 337.5)
vt31  t30  t31  sin(0 {at} {flo + 31e9} 0 0 112.5)
vt32  t31  t32  sin(0 {at} {flo + 32e9} 0 0 240.0)
vt33  t32  t33  sin(0 {at} {flo + 33e9} 0 0 0.0)
vt34  t33  t34  sin(0 {at} {flo + 34e9} 0 0 112.5)
vt35  t34  t35  sin(0 {at} {flo + 35e9} 0 0 217.5)
vt36  t35  t36  sin(0 {at} {flo + 36e9} 0 0 315.0)
vt37  t36  t37  sin(0 {at} {flo + 37e9} 0 0 45.0)
vt38  t37  t38  sin(0 {at} {flo + 38e9} 0 0 127.5)
vt39  t38  t39  sin(0 {at} {flo + 39e9} 0 0 202.5)
vt40  t39  t40  sin(0 {at} {flo + 40e9} 0 0 270.0)
vt41  t40  t41  sin(0 {at} {flo + 41e9} 0 0 330.0)
vt42  t41  t42  sin(0 {at} {flo + 42e9} 0 0 22.5)
vt43  t42  t43  sin(0 {at} {flo + 43e9} 0 0 67.5)
vt44  t43  t44  sin(0 {at} {flo + 44e9} 0 0 105.0)
vt45  t44  t45  sin(0 {at} {flo + 45e9} 0 0 135.0)
vt46  t45  t46  sin(0 {at} {flo + 46e9} 0 0 157.5)
vt47  t46  t47  sin(0 {at} {flo + 47e9} 0 0 172.5)
vt48  t47  t48  sin(0 {at} {flo + 48e9} 0 0 180.0)
erfp  rfp_s  0  t48  0   1
erfn  rfn_s  0  t48  0  -1

.control
let prf = -40
alterparam prf_dbm = $&prf
reset
* a reset drops the save list, so it is given after
save v(if_ip) v(if_in) v(if_qp) v(if_qn)

let settle = 0.2e-9
let window = 1e-9
let stop = settle + window
tran 0.1p $&stop 0 0.1p

let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
set wr_singlescale
wrdata ifbw.txt vi vq
echo "prf_dbm $&prf" > conditions.txt
echo "spacing_hz 1e9" >> conditions.txt
echo "tones 48" >> conditions.txt
echo "window_s $&window" >> conditions.txt
rusage totalcputime
.endc

.end
