handoff one unary cell
.end
