env-side quad switch resistance at full envelope

.include supplies.spice

* env pin at 0.5 V from a 50 ohm source carrying the 1 mA test current
ve env_source 0 0.55
re env_source env 50
iu up_p 0 1m

* dut: lo_p high, so the env switch to up_p conducts
xquad vdda 0 env up_p up_n 0 upmixer

* control
.control
set num_threads=1
op
let env_switch_ohm = (v(env) - v(up_p)) / 1m
print env_switch_ohm
.endc
