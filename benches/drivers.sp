* ============================================================================
* drivers.sp    Bench drivers with source impedance and wire load
* ============================================================================

* kit buffer on the bench supply, then source resistance and wire
.subckt bench_drive IN OUT VB VSS
xbuf  MID IN VB VSS sg13g2_buf_4
rsrc  MID OUT 100
xwire OUT VSS cparasitic C=2f
.ends bench_drive
