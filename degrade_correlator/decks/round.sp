* @title@
let dnom = 0

* nominal delay: a wide pulse on the first search's case sets the settle window
@alter_nominal@
reset
tran @print_step@ @nominal_stop@ 0 @max_step@
@nominal_measures@
set dnomv = "$&dnom_here"
destroy all
let dnom = $dnomv
echo nominal delay=$&dnom
if dnom le 0
  echo abort nominal delay not measured
  quit
end

@searches@
