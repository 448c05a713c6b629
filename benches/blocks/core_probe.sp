* npn13G2 ft probe
.include models.spice
.param nx=1 ic=1m
vc c 0 1.0
ib 0 b dc 10u ac 1
xq c b 0 0 npn13G2 Nx={nx}
.control
foreach n 1 2 4 8
  alterparam nx=$n
  reset
  foreach i 0.4 0.8 1.6 3.2 6.4
    let ictarget = $i * 1e-3
    * find ib by bisection on log scale
    let lo = 1e-7
    let hi = 2e-4
    let k = 0
    while k < 30
      let mid = sqrt(lo*hi)
      alter ib dc = mid
      op
      if -i(vc) > ictarget
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    ac lin 1 10e9 10e9
    let h21 = abs(i(vc)/1)
    echo nx $n ic $i ft_ghz $&h21
  end
end
.endc
.end
