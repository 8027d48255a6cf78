# Resonator bias nets out of range with standard-threshold PMOS

With sky130_fd_pr__pfet_01v8 for the load bias diode and the CMFB diodes, the load gate sat at 0.39 V at tt and would reach about 0 V at ss_cold, so the nbias unit feeding it left saturation. The CMFB diode node fell to 0.54 V, which left the error-amplifier pair 0.2 V of drain-source voltage.

Cause: that PMOS needs about 1.3 V of source-gate voltage at 10 uA (1.38 V at ss_cold), far more than the headroom below a 1.62 V supply allows for a diode that sits above an NMOS stage.

Fix: loads, load bias, CMFB diodes and injectors are sky130_fd_pr__pfet_01v8_lvt. The pbias unit of the common-mode reference stays standard, as the interface defines it.
