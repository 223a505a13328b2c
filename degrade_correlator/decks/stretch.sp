  let tfirst = @first@
  if full eq 0
    if (skey ne @key@) | (tstr gt tfirst - @margin@)
      let tstr = @bracket_first@ - @margin@
      let tstr = tstr + (tfirst - @margin@ - tstr)*(tstr gt tfirst - @margin@)
      let tstr = floor(tstr/@print_step@)*@print_step@
      set tstrv = "$&tstr"
      let tstr = $tstrv
      if tailed eq 1
        setcirc 2
      end
@full_vectors@
      tran @print_step@ $tstrv 0 @max_step@
      let last = length(time) - 1
@dump@
      destroy all
      if tailed eq 1
        setcirc 1
        remcirc
      end
      source @tail@
      let tailed = 1
      let skey = @key@
    end
  end
  let off = tstr*(full eq 0)
  if full eq 1
    if tailed eq 1
      setcirc 2
    end
@full_vectors@
  else
    setcirc 1
@tail_vectors@
  end
