* @title@
let dnom = 0
let tailed = 0
let skey = -1
let tstr = 0
let off = 0
let full = 1

* nominal delay: a wide pulse on the first search's case sets the settle window
@alter_nominal@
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
if tailed eq 1
  setcirc 1
  remcirc
end
