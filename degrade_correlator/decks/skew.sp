
* skew @id@ @label@
@alter@
let span = @ramps@ + @delays@*dnom
let topen = @open@
let pred = @prediction@
let havepred = @has_prediction@
let n = 0
let ph = 0
let wide = 0
let status = 0
let lo = 0 - span
let hi = span
let res = @resolution@
let refdone = 0
let hiknown = 0
@reference_init@
let w = span
* a case with no delay to compare needs no reference trial once a prediction brackets it
if (havepred gt 0) & (@needs_reference@ eq 0)
  let margin = @margin_absolute@ + @margin@*abs(pred)
  let lo = pred - margin
  let lo = lo + (0 - span - lo)*(0 - span gt lo)
  let hi = pred + margin
  let hi = hi + (span - hi)*(hi gt span)
  let w = lo
  let ph = 1
end
while ph lt 9
@trial@
  let p0 = ph
  if (settled eq 0) | (formed eq 0)
    let status = 2
    let ph = 9
    echo broken search=@id@ n=$&n settled=$&settled formed=$&formed
  end
  if p0 eq 0
    if ok eq 0
      let status = 2
      let ph = 9
      echo broken search=@id@ n=$&n reference=fails
    else
@reference_keep@
      let refdone = 1
      if havepred gt 0
        let margin = @margin_absolute@ + @margin@*abs(pred)
        let lo = pred - margin
        let lo = lo + (0 - span - lo)*(0 - span gt lo)
        let hi = pred + margin
        let hi = hi + (span - hi)*(hi gt span)
      end
      let w = lo
      let ph = 1
    end
  end
  if p0 eq 1
    if ok eq 1
      if lo le (0 - span)*0.999999
        let status = 2
        let ph = 9
        echo broken search=@id@ n=$&n ends=pass
      else
        let gap = hi - lo
        let hi = lo
        let hiknown = 1
        let lo = lo - 2*gap
        let lo = lo + (0 - span - lo)*(0 - span gt lo)
        let wide = wide + 1
        let w = lo
      end
    else
      if (hiknown eq 1) | ((hi ge span*0.999999) & (refdone eq 1))
        let ph = 3
      else
        let ph = 2
        let w = hi
      end
    end
  end
  if p0 eq 2
    if ok eq 1
      let ph = 3
    else
      if hi ge span*0.999999
        let status = 2
        let ph = 9
        echo broken search=@id@ n=$&n ends=fail
      else
        let gap = hi - lo
        let lo = hi
        let hi = hi + 2*gap
        let wide = wide + 1
        if hi ge span*0.999999
          let hi = span
          if refdone eq 1
            let ph = 3
          end
        end
        let w = hi
      end
    end
  end
  if p0 eq 3
    if ok eq 1
      let hi = w
    else
      let lo = w
    end
  end
  if ph eq 3
    if (hi - lo) gt res
      let w = (lo + hi)/2
    else
      let status = 1
      let ph = 9
    end
  end
  if (wide gt @widen_limit@) | (n ge @trial_limit@)
    if ph lt 9
      let status = 2
      let ph = 9
      echo broken search=@id@ n=$&n limit=reached
    end
  end
end
let r@id@ = hi
let k@id@ = (status eq 1)
echo result search=@id@ status=$&status value=$&hi lo=$&lo res=$&res span=$&span trials=$&n widened=$&wide pred=$&pred havepred=$&havepred
