      let sec = (vlo eq 1)*(vhi eq 1)*(mlo gt 0)*((hi - lo) gt 2*res)
      if sec eq 1
        let x = lo + (hi - lo)*(mlo*flo)/(mlo*flo - mhi*fhi)
        let x = x + (lo + @close@*res - x)*(x lt lo + res)
        let x = x + (hi - @close@*res - x)*(x gt hi - res)
        let w = x
        let ph = 5
      else
        let w = (lo + hi)/2
        let ph = 3
      end
