pd_states: supply current in the powered-down states
* ------------------------------------------------------------------------------
* pd_states.sp    supply current in the powered-down states
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

.param plo_dbm = 3
.param flo     = 240e9
.param alo     = {0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

* ------------------------------------------------------------------------------
* Supply, reference and pd
* ------------------------------------------------------------------------------
* iref comes from its own supply, so that the current into vdd leaves out the
* 100 uA of the bench's reference
vsup  vdd   0        {vdd}
vref  vrefs 0        {vdd}
iref  vrefs iref_pin 100u
vpd   pds   0        {vdd}
rpd   pds   pd_pin   1k

.include benches/power_ports.inc

* the macro is held down in all three states
.include benches/power_absent_nodesets.inc

.control
shell rm -f conditions.txt

op
let isup = -i(vsup)*1e6
echo "pd_iref_ua $&isup" >> conditions.txt

alter iref dc = 0
op
let isup = -i(vsup)*1e6
echo "pd_no_iref_ua $&isup" >> conditions.txt

* pd low: the detector alone holds the macro down
alter vpd dc = 0
op
let isup = -i(vsup)*1e6
echo "held_no_iref_ua $&isup" >> conditions.txt
rusage totalcputime
.endc
.end
