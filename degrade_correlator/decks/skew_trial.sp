  set wv = "$&w"
  let w = $wv
@stretch@
  let tl = @launch_base@ + @launch_factor@*w - off
  let trel = @release_base@ + @release_factor@*w
  let tf = trel*(trel lt @related_start@) + @related_start@*(trel ge @related_start@) - 1p - off
  let te = (trel + @release_ramp@)*(trel + @release_ramp@ gt @related_end@) + @related_end@*(trel + @release_ramp@ le @related_end@) + @settle_factor@*dnom - off
  let ts = te + off + 10p
  let ts = ceil(ts/@print_step@)*@print_step@
  let tr = ts - off
  set tlv = "$&tl"
  set tev = "$&te"
  set trv = "$&tr"
  set tfv = "$&tf"
  tran @print_step@ $trv 0 @max_step@
  meas tran ta when v(@pin@)=@vmid@ @pin_sense@=1 from=$tfv
  meas tran tb when v(@related@)=@vmid@ @related_sense@=1 from=$tfv
  let sk = @release_factor@*(ta - tb)
  let tlast = time[length(time)-1] + off
  set skv = "$&sk"
  set tlastv = "$&tlast"
@measures@
  destroy all
  let n = n + 1
  let sk = $skv
  let tlast = $tlastv
@collect@
  let settled = @settled@
  let formed = (abs(sk - w) le @width_tolerance@ + 1e-5*abs(w))*(tlast ge ts*0.99999)
  let push = (ph eq 0) + (ph ne 0)*(@pushout@)
  let ok = @passes@*push
@margin@
  echo trial search=@id@ n=$&n phase=$&ph w=$&w ok=$&ok full=$&full begin=$&off skew=$&sk tlast=$&tlast tstop=$&ts @report@
