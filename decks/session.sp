* thrycap session @NAME@
.control
set num_threads=1
set numdgt=10
osdi @OSDI@
@BODY@
quit
.endc
.end
