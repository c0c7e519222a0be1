* startup_no_rshunt: DR-24, the start-up bench with the shunt resistors lifted to 1 POhm (1 fA at
* 1 V), so no picoamp from the simulator lifts the core out of its zero state.
.include startup.sp
.option rshunt=1e15
