dac_sine segment 1
.end
