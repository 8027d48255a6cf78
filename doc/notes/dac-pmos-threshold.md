# DAC common-mode reference out of headroom

A standard pfet_01v8 diode needs 1.15 to 1.3 V of source-gate voltage at 1.6 uA. That left the NMOS unit feeding it 0.16 V of drain voltage at ss_cold, below its saturation voltage.

Fix: the DAC's common-mode sources and their diode are pfet_01v8_lvt. The same cause moved the resonator's loads and the bias block's replica loads to lvt.
