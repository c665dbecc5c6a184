qsdac operating points
.end
