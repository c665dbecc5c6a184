dac_step whole circuit
.end
