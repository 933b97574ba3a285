* header
.temp 27
