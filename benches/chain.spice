* Receiver with its coil, clock, supplies and loads

.include spice/preamp.spice
.include spice/lfwake.spice
.include benches/coil.spice

.model lfwake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lfwake_cal.vvp"]

* Every deck drives supply from zero with a ramp, so no operating point hides a latch state.
* Decks drive supply, en_drive, bypass_drive and envelope and may drive digital_offset (VDDD - VDD).

* supply through its source resistance, analog and logic metered apart
vmeter_analog supply supply_analog 0
vmeter_digital supply_offset supply_digital 0
boffset_digital supply_offset supply v=v(digital_offset)
roffset_digital digital_offset 0 1g
rsupply supply_analog vdd_pin 10
rsupply_digital supply_digital vddd_pin 10
cdecouple vdd_pin 0 100p
cdecouple_digital vddd_pin 0 20p

* 32.768 kHz clock through 1 kohm, a sine from zero: the logic's bridge squares it, and a smooth
* source sets no breakpoints
vclock clock_source 0 sin({vdd/2} {vdd/2} 32768 0 0 -90)
rclock clock_source clk_pin 1k
ren en_drive en_pin 1k
rbypass bypass_drive bypass_pin 1k

xcoil inp inn envelope coil amp={amp}
xdut vdd_pin vddd_pin 0 inp inn en_pin clk_pin bypass_pin data ready lfwake

* next-stage inputs
cdata data 0 20f
cready ready 0 20f
