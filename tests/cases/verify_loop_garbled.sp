loop deck whose list of loads holds a value that is not a number
.control
set loads = ( 0 1x 20m )
set capacitances = ( 0 100p )
.endc
.end
