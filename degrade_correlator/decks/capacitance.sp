input capacitance of @cell@ at the @corner@ corner
@header@

xcell @ports@ @cell@
@loads@
@sources@

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
let swing = @swing@
@measures@
.endc
.end
