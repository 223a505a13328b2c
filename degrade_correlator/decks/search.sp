
* search @id@ @label@
@alter@
let floor = @floor@
let ramp = @ramp@
let topen = @open@
let wref = floor + @reference_factor@*dnom
let pred = @prediction@
let n = 0
let ph = 0
let wide = 0
let status = 0
let known = 0
let lo = 0
let hi = 0
let res = 0
@reference_init@
let w = wref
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
      let known = 0
      let lo = floor
      let hi = wref
      if pred gt 0
        let lo = pred*(1 - @margin@) - @margin_absolute@
        let lo = lo + (floor - lo)*(floor gt lo)
        let hi = pred*(1 + @margin@) + @margin_absolute@
        let hi = hi + (lo + @margin_absolute@ - hi)*(lo + @margin_absolute@ gt hi)
      else
        let known = 1
      end
      let w = lo
      let ph = 1
    end
  end
  if p0 eq 1
    if ok eq 1
      if lo le floor*1.000001
        let hi = floor
        let status = 1
        let ph = 9
      else
        let span = hi - lo
        let hi = lo
        let lo = lo - 2*span
        let lo = lo + (floor - lo)*(floor gt lo)
        let known = 1
        let wide = wide + 1
        let w = lo
      end
    else
      if known eq 1
        let ph = 3
        let res = @resolution_relative@*(hi - lo)
        let res = res + (@resolution_absolute@ - res)*(@resolution_absolute@ gt res)
      else
        let ph = 2
        let w = hi
      end
    end
  end
  if p0 eq 2
    if ok eq 1
      let ph = 3
      let res = @resolution_relative@*(hi - lo)
      let res = res + (@resolution_absolute@ - res)*(@resolution_absolute@ gt res)
    else
      let span = hi - lo
      let lo = hi
      let hi = hi + 2*span
      let wide = wide + 1
      let w = hi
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
let r@id@ = hi*(status eq 1) - (status ne 1)
echo result search=@id@ status=$&status value=$&hi lo=$&lo res=$&res trials=$&n widened=$&wide pred=$&pred
