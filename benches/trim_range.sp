* Meabit trim range of the sense core
.param vdd=1.8
.include latch_fixture.spice

.control
save v(sao) v(sabo) v(vdd)
let offsets = vector(3)
let valid = 1
let index = 0

* offset at codes 0, +15 and -15: both window edges must decide, then 10 bisection steps.
* the steps sit 10 uv off the binary grid, so a symmetric latch never starts exactly balanced.
foreach code 0 15 -15
  alterparam code = $code
  let low = -0.1
  let high = 0.1
  let steps = 0
  while steps < 12
    if steps = 0
      let input = low
    else
      if steps = 1
        let input = high
      else
        let input = (low + high)/2 + 1e-5
      end
    end
    alterparam dv = $&input
    reset
    tran 50p 12n
    let last = length(v(sao)) - 1
    let decision = v(sao)[last] - v(sabo)[last]
    let margin = abs(decision) - v(vdd)[last]/2

    * an access that does not resolve, or an edge that decides the wrong way, voids the search
    if margin < 0
      let valid = 0
    end
    if steps < 2
      if decision*(steps - 0.5) < 0
        let valid = 0
      end
    else
      if decision > 0
        let high = input
      else
        let low = input
      end
    end
    let steps = steps + 1
  end

  let offset = (low + high)/2*1000
  let offsets[index] = offset
  echo code $code offset $&offset mv
  let index = index + 1
end

if valid = 1
  let offset_mv = offsets[0]
  let shift_plus = abs(offsets[1] - offsets[0])
  let shift_minus = abs(offsets[2] - offsets[0])
  let range_mv = (shift_plus + shift_minus - abs(shift_plus - shift_minus))/2
  print offset_mv range_mv
else
  echo trim range: an access did not resolve or a window edge decided the wrong way
end
.endc

.end
