* ------------------------------------------------------------------
* sensor.spice    bench sensor with switched arm segments
* ------------------------------------------------------------------
* Arms are 10 pF (1 +- 0.2x). Each segment moves between the two arms,
* so C1 + C2 stays 20 pF and x steps by 2/n for n segments. A segment
* is on the positive arm while its control is above vdd/2.

.model sensor_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12

.subckt sensor_segment dp dn sens ctl cseg=1p
cseg  bottom sens {cseg}
sp    bottom dp ctl 0 sensor_switch
sn    bottom dn ctl_n 0 sensor_switch
eneg  ctl_n 0 value={vdd - v(ctl)}
.ends sensor_segment

.subckt sensor4 exp exn sens c1 c2 c3 c4
rp    exp dp 50
rn    exn dn 50
cpp   dp 0 5p
cpn   dn 0 5p
cps   sens 0 5p
c1    dp sens 8p
c2    dn sens 8p
xs1   dp dn sens c1 sensor_segment cseg=1p
xs2   dp dn sens c2 sensor_segment cseg=1p
xs3   dp dn sens c3 sensor_segment cseg=1p
xs4   dp dn sens c4 sensor_segment cseg=1p
.ends sensor4

.subckt sensor6 exp exn sens c1 c2 c3 c4 c5 c6
rp    exp dp 50
rn    exn dn 50
cpp   dp 0 5p
cpn   dn 0 5p
cps   sens 0 5p
c1    dp sens 8p
c2    dn sens 8p
xs1   dp dn sens c1 sensor_segment cseg={4p/6}
xs2   dp dn sens c2 sensor_segment cseg={4p/6}
xs3   dp dn sens c3 sensor_segment cseg={4p/6}
xs4   dp dn sens c4 sensor_segment cseg={4p/6}
xs5   dp dn sens c5 sensor_segment cseg={4p/6}
xs6   dp dn sens c6 sensor_segment cseg={4p/6}
.ends sensor6
