* typical corner
.temp 27
