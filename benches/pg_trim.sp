power-good trim search and thresholds of one sample
.include netlist/harvester.spice

* rail from a source with a real impedance, RF pins at DC
vsupply supply 0 1.0
rsupply supply vrail 1
xh 0 0 vrail pg trim0 trim1 trim2 trim3 0 harvester
cpg pg 0 10f

* trim straps, set by alter between sweeps
rtrim0h trim0 vrail 1e12
rtrim0l trim0 0 1
rtrim1h trim1 vrail 1e12
rtrim1l trim1 0 1
rtrim2h trim2 vrail 1e12
rtrim2l trim2 0 1
rtrim3h trim3 vrail 1e12
rtrim3l trim3 0 1

* Each rectifier stage is a cross-coupled latch with no RF. Its symmetric point draws up to 20
* times the resolved reverse current and stalls the operating point of the whole front end, so
* every stage starts on its resolved side.
.nodeset v(xh.xcore.xrect.xstage1.a)=0 v(xh.xcore.xrect.xstage1.b)=0.3 v(xh.xcore.xrect.v1)=0.3
.nodeset v(xh.xcore.xrect.xstage2.a)=0.3 v(xh.xcore.xrect.xstage2.b)=0.6 v(xh.xcore.xrect.v2)=0.6
.nodeset v(xh.xcore.xrect.xstage3.a)=0.6 v(xh.xcore.xrect.xstage3.b)=0.9
.options method=gear reltol=1e-4

* SWEEP PLAN
* harvest.pg_trim sets these lines. span_codes sweeps codes 1, 2, 13 and 14 for the trim span,
* and search_only stops after the code search.
.csparam corner_temp=27
.csparam search_temp=27
.csparam target=0.9
.csparam sweep_low=0.55
.csparam sweep_high=1.25
.csparam sweep_step=0.002
.csparam span_codes=1
.csparam search_only=0

.control
* Vectors that outlive a sweep are made here, in the constant plot, since destroy takes those
* of a sweep's own plot with it.
let outside = 10
let mid_code = 8
compose span_list values 1 2 13 14
let base = 0
let low_code = -1
let low_error = outside
let high_code = 16
let high_error = outside
let chosen = mid_code
let code = mid_code
let temperature = search_temp
let rising = 1
let sweep = 1
let searching = 1
let low = 1
let error = outside
let step_down = -sweep_step

* PASSES
* PG's rising threshold grows with the code, so passes 1 to 4 build the code bit by bit as the
* highest one that rises at or below the target; the first of them is the mid code. A rise
* below the sweep counts as low and one above it as high, and neither can be chosen. The code
* above the result was swept already, so pass 5 sweeps code 0 only where no code was low.
* Passes 6 to 9 sweep the span codes, 10 and 11 the chosen code at the corner's temperature,
* and 12 the mid code there. Pass 13 repeats the mid code at the search's temperature, to
* show that the sample kept one mismatch draw.
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13
  let code = mid_code
  let temperature = search_temp
  let rising = 1
  let sweep = 1
  let searching = 0
  set sweep_file = last
  if $pass le 4
    let code = base + 2^(4 - $pass)
    let searching = 1
    set sweep_file = search$&code
  end
  if $pass eq 5
    let code = 0
    let searching = 1
    let sweep = low_code lt 0
    set sweep_file = search0
  end
  if $pass ge 6 & $pass le 9
    let code = span_list[$pass - 6]
    let sweep = span_codes & not search_only
    set sweep_file = span$&code
  end
  if $pass ge 10
    let sweep = not search_only
  end
  if $pass eq 10 | $pass eq 11
    let code = chosen
    let temperature = corner_temp
    set sweep_file = rise
  end
  if $pass eq 11
    let rising = 0
    set sweep_file = fall
  end
  if $pass eq 12
    let temperature = corner_temp
    set sweep_file = untrimmed
  end

  if sweep
    option temp=$&temperature
    foreach bit 0 1 2 3
      let bit_value = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
      let strap = 1 + (1e12 - 1) * (1 - bit_value)
      alter rtrim{$bit}h = $&strap
      let strap = 1 + (1e12 - 1) * bit_value
      alter rtrim{$bit}l = $&strap
    end
    if rising
      dc vsupply $&sweep_low $&sweep_high $&sweep_step
    else
      dc vsupply $&sweep_high $&sweep_low $&step_down
    end
    wrdata {$sweep_file}.dat v(vrail) v(pg)

* A failed meas keeps its old value and logs an error, so it runs only where PG starts below
* half the rail and ends above it.
    if searching
      let d = v(pg) - 0.5 * v(vrail)
      let last = length(d) - 1
      let low = 1
      let error = outside
      if d[0] le 0
        let low = 0
        if d[last] > 0
          let vth = -1
          meas dc vth find v(vrail) when d=0 rise=1
          let error = abs(vth - target)
          let low = vth le target
        end
      end
      if low
        let low_code = code
        let low_error = error
        let base = code
      else
        let high_code = code
        let high_error = error
      end
    end
    destroy all
  end

* the nearer of the two codes about the target, the lower on a tie
  if $pass eq 5
    if low_error lt outside | high_error lt outside
      let chosen = high_code
      if low_error le high_error
        let chosen = low_code
      end
      echo "trim_code_deck = $&chosen"
    else
      echo "# no code rises inside the sweep, so the mid code stands in"
    end
  end
end
.endc
.end
