* Switch-gate guard
.control
* Print every switch gate at the last point of the current plot, and void the run unless
* exactly tap $aux_tap conducts (0 for every tap open).
let gates_wrong = 0
let supply = v({$aux_supply})
if length(supply) gt 1
  let supply = supply[length(supply) - 1]
end
foreach tap 1 2 3 4 5 6 7
  let gate = v({$aux_path}.gate{$tap})
  if length(gate) gt 1
    let gate = gate[length(gate) - 1]
  end
  echo "gate{$tap}_v = $&gate"
  if $tap eq $aux_tap
    if gate lt supply - 0.1
      let gates_wrong = gates_wrong + 1
    end
  else
    if gate gt 0.1
      let gates_wrong = gates_wrong + 1
    end
  end
end
if gates_wrong gt 0
  echo "void: $&gates_wrong switch gates are not as tap $aux_tap needs"
  quit 1
end
.endc
.include benches/mode_guard.spice
