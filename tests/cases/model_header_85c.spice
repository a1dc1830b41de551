* hot corner
.temp 85
