* ------------------------------------------------------------------
* model_integ.sp    demodulator and lossy integrator, for the model
* ------------------------------------------------------------------
* The clock is held, so the demodulator stays in one phase, and the
* bench drives ca_out through 100 ohm from vcm in place of the charge
* amplifier, whose loop is left open at its own output. The operating
* point gives the lossy output offset, and the AC run the gain Rint/Rin
* and the pole at 1/(2 pi Rint Cint).
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice

vdd     vdd 0 {vdd}
rclk    clk 0 50
rrst    vdd rst_n 1k
rtrim5  vdd trim5 100
rtrim4  trim4 0 100
rtrim3  trim3 0 100
rtrim2  trim2 0 100
rtrim1  trim1 0 100
rtrim0  trim0 0 100
rcal    cal 0 100
rcarst  vdd ca_rst 100
rintrst int_rst 0 100
rstrobe strobe 0 100
rsettle settle 0 100

xdut    vdd 0 clk rst_n exp exn sens out vcm ca_out ca_open out
+       trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int
+       samsync_analog
cca     ca_open 0 1p
vin     feed vcm dc 0 ac 1
rfeed   feed ca_out 100
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 0
vc4     c4 0 0
xsensor exp exn sens c1 c2 c3 c4 sensor4
cout    out 0 10p
cvcm    vcm 0 10p
ccmp    cmp 0 5f

.control
set num_threads=1
save v(out) v(vcm) v(xdut.dm) v(xdut.dmb)
op
let int_offset_v = v(out) - v(vcm)
let dm_split = v(xdut.dm) - v(xdut.dmb)
let dm_high = dm_split / abs(dm_split)
echo "int_offset_v = $&int_offset_v"
echo "dm_high = $&dm_high"
ac dec 20 10 1meg
meas ac int_gain_raw find vr(out) at=10
let gain_db = db(v(out))
meas ac gain_db_10 find gain_db at=10
let pole_db = gain_db_10 - 3.0103
meas ac int_pole_hz when gain_db = $&pole_db
echo "int_gain_raw = $&int_gain_raw"
echo "int_pole_hz = $&int_pole_hz"
.endc
.end
