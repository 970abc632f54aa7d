* carry trip bisection, for the control block of a trip bench

* read both bracket ends, at the end of each evaluation
let read = $stop - 1n
set read = "$&read"
alterparam zlevel = $lo
reset
tran 0.05n $stop
meas tran carry_lo find v($net) at=$read
set carry_lo = "$&carry_lo"
alterparam zlevel = $hi
reset
tran 0.05n $stop
meas tran carry_hi find v($net) at=$read
set carry_hi = "$&carry_hi"

* halve the bracket while the carry is 0 at lo and 1 at hi
let bracketed = ($carry_lo lt $half) and ($carry_hi gt $half)
set bracketed = "$&bracketed"
if $bracketed eq 0
  echo "Error: $net reads $carry_lo V at Z = $lo and $carry_hi V at Z = $hi, so its trip lies outside the bracket"
else
  set count = 0
  while $count lt $steps
    let mid = ($lo + $hi) / 2
    set zmid = "$&mid"
    alterparam zlevel = $zmid
    reset
    tran 0.05n $stop
    meas tran carry find v($net) at=$read
    if carry gt $half
      set hi = $zmid
    else
      set lo = $zmid
    end
    echo "$side step $count at Z = $zmid reads $net = $&carry V at $read s"
    let next = $count + 1
    set count = "$&next"
  end
  let trip = ($lo + $hi) / 2
end
