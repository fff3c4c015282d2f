* Bisection of elements for stability

* Keep the searches' state in a plot of their own
* Every sweep starts a new plot, so the state plot is made current again after each one.
setplot new
set bisect_plot = $curplot

* Check the lists
* Elements listed together share every sweep and are each read on their own port pair, so they
* must sit in separate copies.
let mismatch = abs($#bisect_in - $#bisect_elements) + abs($#bisect_out - $#bisect_elements)
let mismatch = mismatch + abs($#bisect_low - $#bisect_elements) + abs($#bisect_high - $#bisect_elements)
let mismatch = mismatch + abs($#bisect_steps - $#bisect_elements) + abs($#bisect_log - $#bisect_elements)
if mismatch ne 0
  echo Error: the bisection lists differ in length from bisect_elements
  quit 1
end
if $#bisect_elements eq 0
  echo Error: no element to bisect
  quit 1
end

* Give each search a slot
* ngspice cannot index a vector of length one, so one spare slot is kept.
let zero = vector($#bisect_elements + 1)*0
let good = zero
let bad = zero
let found_stable = zero
let found_unstable = zero
let step = zero
let live = zero + 1
let live[$#bisect_elements] = 0
let trial = zero
let tolerance = zero
let mode_ghz = zero
let least_k = zero
let least_ghz = zero
let largest_delta = zero
let rounds = 1

* Take the bracket ends, as logs on a log scale
set search = 1
while $search le $#bisect_elements
  let slot = $search - 1
  set slot = "$&slot"
  if $bisect_low[$search] ge $bisect_high[$search]
    echo Error: the bracket of $bisect_elements[$search] is empty
    quit 1
  end
  let good[$slot] = $bisect_low[$search]
  let bad[$slot] = $bisect_high[$search]
  if $bisect_log[$search] eq 1
    let good[$slot] = ln($bisect_low[$search])
    let bad[$slot] = ln($bisect_high[$search])
  end
  if $bisect_steps[$search] ge rounds
    let rounds = $bisect_steps[$search] + 1
  end
  let search = $search + 1
  set search = "$&search"
end

* Bisect until every search has ended
let pass = 0
while pass lt rounds

  * Set each live element
  * Midpoints come first, and an end of the bracket is tried only if every midpoint fell the same way.
  set search = 1
  while $search le $#bisect_elements
    let slot = $search - 1
    set slot = "$&slot"
    if live[$slot] gt 0
      let trial[$slot] = (good[$slot] + bad[$slot])/2
      if $bisect_log[$search] eq 1
        let trial[$slot] = exp(trial[$slot])
      end
      if step[$slot] ge $bisect_steps[$search]
        let trial[$slot] = $bisect_high[$search]
        if found_stable[$slot] eq 0
          let trial[$slot] = $bisect_low[$search]
        end
      end
      alter $bisect_elements[$search] = trial[$slot]
      let least_k[$slot] = 1e30
      let least_ghz[$slot] = 0
      let largest_delta[$slot] = 0
    end
    let search = $search + 1
    set search = "$&search"
  end

  * Sweep by decade, then linearly
  foreach sweep 1 2
    if $sweep eq 1
      sp dec 40 1e9 200e9 0
    else
      sp lin 181 20e9 200e9 0
    end
    set search = 1
    while $search le $#bisect_elements
      let slot = $search - 1
      set slot = "$&slot"
      let sweep_live = {$bisect_plot}.live[$slot]
      if sweep_live gt 0
        set port_in = $bisect_in[$search]
        set port_out = $bisect_out[$search]

        * Compute Rollett k and abs(delta)
        * A pair with no reverse path would divide by zero, so 1e-30 is added to the loop term; k is
        * then large with the sign of its numerator, which is right for a unilateral pair.
        let sweep_delta = mag(s_{$port_in}_{$port_in}*s_{$port_out}_{$port_out} - s_{$port_in}_{$port_out}*s_{$port_out}_{$port_in})
        let sweep_loop = 2*mag(s_{$port_in}_{$port_out}*s_{$port_out}_{$port_in})
        let sweep_k = (1 - mag(s_{$port_in}_{$port_in})^2 - mag(s_{$port_out}_{$port_out})^2 + sweep_delta^2)/(sweep_loop + 1e-30)

        * Keep the worst of both sweeps
        let sweep_least = vecmin(sweep_k)
        let sweep_before = {$bisect_plot}.least_k[$slot]
        if sweep_least lt sweep_before
          let {$bisect_plot}.least_k[$slot] = sweep_least
          let {$bisect_plot}.least_ghz[$slot] = vecmax(real(frequency)*(sweep_k eq sweep_least))/1e9
        end
        let sweep_largest = vecmax(sweep_delta)
        let sweep_before = {$bisect_plot}.largest_delta[$slot]
        if sweep_largest gt sweep_before
          let {$bisect_plot}.largest_delta[$slot] = sweep_largest
        end
      end
      let search = $search + 1
      set search = "$&search"
    end
    destroy $curplot
    setplot $bisect_plot
  end

  * Move each bracket
  * An element is stable where k > 1 and abs(delta) < 1 at every point of both sweeps.
  set search = 1
  while $search le $#bisect_elements
    let slot = $search - 1
    set slot = "$&slot"
    if live[$slot] gt 0
      let stable = 0
      if least_k[$slot] gt 1
        if largest_delta[$slot] lt 1
          let stable = 1
        end
      end
      let judged_value = trial[$slot]
      let judged_k = least_k[$slot]
      let judged_ghz = least_ghz[$slot]
      let judged_delta = largest_delta[$slot]
      if stable eq 1
        echo $bisect_elements[$search] at $&judged_value: stable with least k $&judged_k at $&judged_ghz GHz and largest abs(delta) $&judged_delta
      else
        echo $bisect_elements[$search] at $&judged_value: unstable with least k $&judged_k at $&judged_ghz GHz and largest abs(delta) $&judged_delta
        let mode_ghz[$slot] = least_ghz[$slot]
      end
      if step[$slot] lt $bisect_steps[$search]
        if stable eq 1
          let good[$slot] = (good[$slot] + bad[$slot])/2
          let found_stable[$slot] = 1
        else
          let bad[$slot] = (good[$slot] + bad[$slot])/2
          let found_unstable[$slot] = 1
        end
      else
        if found_stable[$slot] eq 0
          let tolerance[$slot] = 0
          if stable eq 1
            let tolerance[$slot] = $bisect_low[$search]
          end
        else
          let tolerance[$slot] = good[$slot]
          if $bisect_log[$search] eq 1
            let tolerance[$slot] = exp(good[$slot])
          end
          if stable eq 1
            let tolerance[$slot] = $bisect_high[$search]
            let mode_ghz[$slot] = least_ghz[$slot]
            echo note: $bisect_elements[$search] is stable at the top of its bracket ($bisect_high[$search]) and that value is printed as its tolerance
          end
        end
        let live[$slot] = 0
      end
      let step[$slot] = step[$slot] + 1

      * End the search once both kinds were seen
      if step[$slot] ge $bisect_steps[$search]
        if found_stable[$slot] + found_unstable[$slot] eq 2
          let tolerance[$slot] = good[$slot]
          if $bisect_log[$search] eq 1
            let tolerance[$slot] = exp(good[$slot])
          end
          let live[$slot] = 0
        end
      end
    end
    let search = $search + 1
    set search = "$&search"
  end
  let pass = pass + 1
  if vecmax(live) eq 0
    break
  end
end

* Stop on a search left open
if vecmax(live) gt 0
  echo Error: a bisection did not end
  quit 1
end
