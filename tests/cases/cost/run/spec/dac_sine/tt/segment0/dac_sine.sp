dac_sine segment 0
.end
