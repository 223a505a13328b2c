
* skews @id@ @label@
let span = @ramps@ + @delays@*dnom
let n = 0
let ph = @first_phase@
let status = 1
let full = 1
@reference_init@
set spanv = "$&span"
foreach wv @skews@
  let w = $wv
@trial@
  if (settled eq 0) | (formed eq 0)
    let status = 2
    echo broken search=@id@ n=$&n settled=$&settled formed=$&formed
  end
  if ph eq 0
    if ok eq 0
      let status = 2
      echo broken search=@id@ n=$&n reference=fails
    end
@reference_keep@
  end
  let ph = 4
end
echo result search=@id@ status=$&status trials=$&n
