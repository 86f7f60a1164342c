* Stand-in corner header for the model bench tests, with no PDK
.temp 27
.param rtop=3k
.param rbottom=1k
