* rejoule constraint {cell} {what} at {corner}
{models}
.param {edge_params} pace_a=1 pace_b=1
.param gap_a={gap_a} gap_b={gap_b}

{subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
* each input starts at its level, moves at its first 50% time and back at its second; a pulse
* narrower than its ramp turns at its middle short of the rail, so that both 50% times hold
{sources}
xdut {ports} {cell}
* the stored state each probe starts from; the .op may still settle elsewhere, which the
* check of the outputs and the master node at time 0 catches
.nodeset {nodeset}
* the corners of these pulses are breakpoints, which hold the step down while the nodes move
* after each of the two edges that the probe places
vpace_a pace_a 0 pulse(0 1 {{pace_a}} {{gap_a}} {{gap_a}} {{gap_a}} {{4*gap_a}} {count_a})
vpace_b pace_b 0 pulse(0 1 {{pace_b}} {{gap_b}} {{gap_b}} {{gap_b}} {{4*gap_b}} {count_b})
{loads}

.save {saves}

.control
set num_threads=1
set appendwrite
* one search: a probe at the passing end of the bracket, one at its failing end, then the
* neighbouring entry's value where it lies inside and steps from it that double until the outcome
* turns, then {method}; every probe's plot is kept and the constraint is derived from the plots,
* not from the numbers below, which only steer
let k = 0
let x = {x_pass}
let xl = {x_fail}
let xh = {x_pass}
let fl = 0
let fh = 0
let tl = 0
let th = 0
let hasfl = 0
let ref = 1
let xa = 0
let fa = 0
let xb = 0
let fb = 0
let nfin = 0
let lastside = 0
let phase = 0
let guessed = {guessed}
let guess = {guess}
let isguess = 0
let gpass = 0
let stepping = 0
let stride = {stride}
let ended = 0
let pass = 0
let fin = 0
let f = 0
let tref = 0
while k < {count}
  echo rejoule point $&k
{edge_alters}
  let tref = {ref_a} + ({ref_b}) * x
  let pa = {pace_a_a} + ({pace_a_b}) * x
  let pb = {pace_b_a} + ({pace_b_b}) * x
  alterparam pace_a = $&pa
  alterparam pace_b = $&pb
  reset
  tran {step} {stop} 0 {cap}
  let point = 0*time + k
  write deck.raw
  let k = k + 1
  * the probe's outcome, steering only: {watch} measured from its old level
  let m_n = length(time)
  let m_end = time[m_n - 1]
  let m_dev = {sense} * (v({watch}) - {old})
  let m_last = m_dev[m_n - 1]
  let m_peak = vecmax(m_dev)
  let m_ix = vector(m_n)
  let m_past = (m_dev gt {half}) * (time gt {open_a} + ({open_b}) * x)
  let m_i1 = vecmin(m_ix + m_n * (1 - m_past))
  let m_ok = (m_end ge {stop_floor}) * (m_dev[0] le {band})
  let m_cap = (m_last ge {vdd_value} - {band}) * (m_i1 lt m_n) * (m_i1 gt 0)
  let m_not = m_last le {band}
  if m_ok = 0
    let ended = 2
    break
  end
  if (m_cap = 0) & (m_not = 0)
    let ended = 2
    break
  end
  let m_delay = 0
  if m_cap
    let m_t1 = time[m_i1]
    let m_t0 = time[m_i1 - 1]
    let m_d1 = m_dev[m_i1]
    let m_d0 = m_dev[m_i1 - 1]
    let m_delay = m_t0 + ({half} - m_d0) * (m_t1 - m_t0) / (m_d1 - m_d0) - tref
  end
{judge}
  if phase = 0
    if pass = 0
      let ended = 3
      break
    end
    let xh = x
    let fh = f
    let th = f
    if fin
      let xb = x
      let fb = f
      let nfin = 1
    end
    let phase = 1
    let x = xl
  else
    if phase = 1
      if pass
        let ended = 4
        break
      end
      let xl = x
      let fl = f
      let tl = f
      let hasfl = fin
      if fin
        let xa = xb
        let fa = fb
        let xb = x
        let fb = f
        let nfin = nfin + 1
      end
      let phase = 2
    else
      if pass
        if (lastside = 1) & hasfl
          let fl = fl / 2
        end
        let lastside = 1
        let xh = x
        let fh = f
        let th = f
      else
        if lastside = -1
          let fh = fh / 2
        end
        let lastside = -1
        let xl = x
        let fl = f
        let tl = f
        let hasfl = fin
      end
      if fin
        let xa = xb
        let fa = fb
        let xb = x
        let fb = f
        let nfin = nfin + 1
      end
      if isguess
        let gpass = pass
        let stepping = 1
        let isguess = 0
      else
        if pass ne gpass
          let stepping = 0
        end
      end
      if hasfl & (abs(tl) le {f_tol}) & (abs(th) le {f_tol})
        let ended = 1
        break
      end
    end
    if xh - xl le {x_tol}
      let ended = 1
      break
    end
    * the next probe: the neighbouring entry's value once, then a secant, else the middle
    let px = x
    let x = (xl + xh) / 2
    if (guessed = 0) & (guess gt xl) & (guess lt xh)
      let x = guess
      let guessed = 1
      let isguess = 1
    else
      if stepping
        let x = px + stride * (1 - 2 * pass)
        let stride = 2 * stride
        if (x le xl) | (x ge xh)
          let x = (xl + xh) / 2
          let stepping = 0
        end
      end
      if {secant} & (stepping = 0)
        if hasfl
          let x = xh - fh * (xh - xl) / (fh - fl)
        else
          if (nfin ge 2) & (fb ne fa)
            let x = xb - fb * (xb - xa) / (fb - fa)
          end
        end
        if (x le xl + (xh - xl) / 50) | (x ge xh - (xh - xl) / 50)
          let x = (xl + xh) / 2
        end
      end
    end
  end
end
if ended = 0
  let ended = 5
end
* 1 converged, 2 a probe failed, 3 the passing end fails, 4 the failing end passes, 5 the count
echo rejoule search ended $&ended after $&k probes
quit 0
.endc
.end
