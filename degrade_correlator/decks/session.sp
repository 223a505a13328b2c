* @title@
@header@
.param w=@nominal_width@
@parameters@
@sources@
xcell @ports@ @cell@
@loads@
.control
set num_threads=1
set noaskquit
.endc
.end
