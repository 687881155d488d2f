* Sets every analog guess of nodeset.sp from the current plot, at its last point, or at the point that $point
* indexes where the caller sets it ("[0]" for the first point of a sweep), which is then unset
if $?point = 0
  let last = length(v(vref)) - 1
  set point = "[$&last]"
end
foreach node va vb tap0 tap15
  let guess = v(xdut.xbody.$node)$point
  alterparam guess_body_$node = $&guess
end
foreach node vcore vc
  let guess = v(xdut.xbody.xcore.$node)$point
  alterparam guess_xcore_$node = $&guess
end
foreach node base thresh top topc coll mid1 mid2 mid3 pgate mirror tail emit split1 split3
  let guess = v(xdut.xbody.xstart.$node)$point
  alterparam guess_xstart_$node = $&guess
end
foreach node out1 ng casc c1 c2 tail pbias
  let guess = v(xdut.xbody.xamp.$node)$point
  alterparam guess_xamp_$node = $&guess
end
let guess = v(vbg)$point
alterparam guess_top_vbg = $&guess
unset point
