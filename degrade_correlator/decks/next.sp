      let sec = (vlo eq 1)*(vhi eq 1)*(mlo gt 0)*(mhi gt @falling@)*((hi - lo) gt 2*res)
      if sec eq 1
        let x = lo + (hi - lo)*(mlo*flo)/(mlo*flo - mhi*fhi)
        let x = x + (lo + @low_guard@*res - x)*(lo + @low_guard@*res gt x)
        let x = x + (hi - @high_guard@*res - x)*(x gt hi - @high_guard@*res)
        let w = x
        let ph = 5
      else
        let w = (lo + hi)/2
        let ph = 3
      end
