* Sets corner (the corner's temperature) and step, the increment of a temperature sweep from 25 C to it in
* steps of at most `stride` degrees, which the including control block sets first
let corner = $temp
let steps = ceil(abs(corner - 25) / stride)
if steps < 1
  let steps = 1
end
let step = (corner - 25) / steps
if step = 0
  let step = 1
end
