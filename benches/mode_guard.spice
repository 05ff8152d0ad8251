* Mode guard
.control
* Print fast and pd at the level shifters' outputs at the last point of the current plot, and
* void the run unless each sits at the rail that $fast_intended and $pd_intended ask for.
let modes_wrong = 0
let supply = v({$aux_supply})
if length(supply) gt 1
  let supply = supply[length(supply) - 1]
end

let fast_v = v({$fast_node})
if length(fast_v) gt 1
  let fast_v = fast_v[length(fast_v) - 1]
end
echo "fast_v = $&fast_v"
if $fast_intended eq 1
  if fast_v lt supply - 0.1
    let modes_wrong = modes_wrong + 1
  end
else
  if fast_v gt 0.1
    let modes_wrong = modes_wrong + 1
  end
end

let pd_v = v({$pd_node})
if length(pd_v) gt 1
  let pd_v = pd_v[length(pd_v) - 1]
end
echo "pd_v = $&pd_v"
if $pd_intended eq 1
  if pd_v lt supply - 0.1
    let modes_wrong = modes_wrong + 1
  end
else
  if pd_v gt 0.1
    let modes_wrong = modes_wrong + 1
  end
end

if modes_wrong gt 0
  echo "void: fast or pd is not at the rail intended (fast $fast_intended, pd $pd_intended)"
  quit 1
end
.endc
