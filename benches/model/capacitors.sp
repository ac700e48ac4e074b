Loop capacitors as drawn, at the corner
.include @HEADER@

* each group between a driven plate and a plate held at 0 V
@CAPACITORS@

.control
set num_threads=1
ac lin 1 1k 1k
@PRINTS@
.endc
.end
