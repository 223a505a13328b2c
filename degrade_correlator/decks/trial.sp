  set wv = "$&w"
  let w = $wv
@stretch@
  let tl = topen + @launch_offset@ + @launch_after_width@*w - off
  let te = topen + w + ramp + @settle_factor@*dnom - off
  let ts = te + off + 10p
  let ts = ceil(ts/@print_step@)*@print_step@
  let tr = ts - off
  let tf = topen - 1p - off
  set tlv = "$&tl"
  set tev = "$&te"
  set trv = "$&tr"
  set tfv = "$&tf"
  tran @print_step@ $trv 0 @max_step@
  meas tran ta when v(@pin@)=@vmid@ @open_sense@=1 from=$tfv
  meas tran tb when v(@pin@)=@vmid@ @close_sense@=1 from=$tfv
  let pw = tb - ta
  let tlast = time[length(time)-1] + off
  set pwv = "$&pw"
  set tlastv = "$&tlast"
@measures@
  destroy all
  let n = n + 1
  let pw = $pwv
  let tlast = $tlastv
@collect@
  let settled = @settled@
  let formed = (abs(pw - w) le @width_tolerance@ + 1e-5*w)*(tlast ge ts*0.99999)
  let push = (ph eq 0) + (ph ne 0)*(@pushout@)
  let ok = @passes@*push
@margin@
  echo trial search=@id@ n=$&n phase=$&ph w=$&w ok=$&ok full=$&full begin=$&off width=$&pw tlast=$&tlast tstop=$&ts @report@
