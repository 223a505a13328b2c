
* skew @id@ @label@
let span = @ramps@ + @delays@*dnom
let topen = @open@
let pred = @prediction@
let havepred = @has_prediction@
let n = 0
let ph = 0
let p0 = 0
let wide = 0
let status = 0
let lo = 0 - span
let hi = span
let ga = 0 - span
let gb = span
let dir = -1
let lok = 0
let hok = 0
let mlo = 0
let mhi = -1
let vlo = 0
let vhi = 0
let flo = 1
let fhi = 1
let side = 0
let res = @resolution@
let hfull = 0
let lfull = 0
let reffull = 0
let cend = 0
let refdone = 0
@reference_init@
let w = span
* a case with no delay to compare needs no reference trial once a prediction brackets it
if (havepred gt 0) & (@needs_reference@ eq 0)
  let margin = @margin_absolute@ + @margin@*abs(pred)
  let ga = pred - margin
  let ga = ga + (0 - span - ga)*(0 - span gt ga)
  let gb = pred + margin
  let gb = gb + (span - gb)*(gb gt span)
  let w = ga
  let ph = 1
end
while ph lt 9
  let full = @full@
  let full = (full gt 0)
@trial@
  let p0 = ph
  if (settled eq 0) | (formed eq 0)
    let status = 2
    let ph = 9
    echo broken search=@id@ n=$&n settled=$&settled formed=$&formed
  end
  if p0 eq 0
    let reffull = full + @final@
    if ok eq 0
      let status = 2
      let ph = 9
      echo broken search=@id@ n=$&n reference=fails
    else
@reference_keep@
      let refdone = 1
      if havepred gt 0
        let margin = @margin_absolute@ + @margin@*abs(pred)
        let ga = pred - margin
        let ga = ga + (0 - span - ga)*(0 - span gt ga)
        let gb = pred + margin
        let gb = gb + (span - gb)*(gb gt span)
      end
      let w = ga
      let ph = 1
    end
  end
  if (p0 gt 0) & (p0 lt 9)
    if ok eq 1
      if (hok eq 0) | (w lt hi)
        if (p0 eq 5) & (side eq 1)
          let flo = flo/2
        end
        let hi = w
        let hfull = full + @final@
        let mhi = mg
        let vhi = mv
        let fhi = 1
        let hok = 1
        let side = 1
      end
    else
      if (lok eq 0) | (w gt lo)
        if (p0 eq 5) & (side eq -1)
          let fhi = fhi/2
        end
        let lo = w
        let lfull = full + @final@
        let mlo = mg
        let vlo = mv
        let flo = 1
        let lok = 1
        let side = -1
      end
    end
  end
  if (p0 eq 1) | (p0 eq 2) | (p0 eq 4)
    if ok eq 1
      if dir eq 1
        let ph = 3
      else
        if ga le (0 - span)*0.999999
          let status = 2
          let ph = 9
          echo broken search=@id@ n=$&n ends=pass
        else
          let gap = gb - ga
          let gb = ga
          let ga = ga - 2*gap
          let ga = ga + (0 - span - ga)*(0 - span gt ga)
          let wide = wide + 1
          let w = ga
          let ph = 4
        end
      end
    else
      if dir eq -1
        if hok eq 1
          let ph = 3
        else
          if (gb ge span*0.999999) & (refdone eq 1)
            let hi = span
            let hok = 1
            let hfull = reffull
            let ph = 3
          else
            let dir = 1
            let w = gb
            let ph = 2 + 2*(wide gt 0)
          end
        end
      else
        if gb ge span*0.999999
          let status = 2
          let ph = 9
          echo broken search=@id@ n=$&n ends=fail
        else
          let gap = gb - ga
          let ga = gb
          let gb = gb + 2*gap
          let gb = gb + (span - gb)*(gb gt span)
          let wide = wide + 1
          if (gb ge span*0.999999) & (refdone eq 1)
            let hi = span
            let hok = 1
            let hfull = reffull
            let ph = 3
          else
            let w = gb
            let ph = 4
          end
        end
      end
    end
  end
  if p0 eq 6
    if cend eq 1
      let hfull = ok
      let hok = ok
    end
    if cend eq -1
      let lfull = 1 - ok
      let lok = 1 - ok
    end
    let ph = 7
  end
  if (ph eq 3) | (ph eq 5) | (ph eq 7)
    if (hok eq 1) & (lok eq 1) & ((hi - lo) gt res*1.00001)
@next@
    else
      let cend = 0
      let ph = 6
      if hok eq 0
        let w = lo + @step@*res
      else
        if lok eq 0
          let w = hi - @step@*res
        else
          if hfull eq 0
            let w = hi
            let cend = 1
          else
            if lfull eq 0
              let w = lo
              let cend = -1
            else
              let status = 1
              let ph = 9
            end
          end
        end
      end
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
echo result search=@id@ status=$&status value=$&hi lo=$&lo res=$&res span=$&span trials=$&n widened=$&wide pred=$&pred havepred=$&havepred origin=@origin@
