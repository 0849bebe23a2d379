* accepted time points in each comparator decision
* A decision window is the 3 ns after the strobe rises through half the supply, which holds the
* latch's whole evaluation at every corner. The deck must save v(xdut.xcore.strobe).
let strobe_up = v(xdut.xcore.strobe) gt vhalf
let point_count = length(time)
let point_last = point_count - 1
let point_before = point_count - 2
let strobe_starts = (strobe_up[1,$&point_last] - strobe_up[0,$&point_before]) gt 0
let decisions = mean(strobe_starts) * length(strobe_starts)
let min_points = 0
if decisions gt 0.5
  let min_points = point_count
end
meas tran first_strobe when v(xdut.xcore.strobe)=$&vhalf rise=1
let decision = 1
while decision le decisions
  meas tran strobe_time when v(xdut.xcore.strobe)=$&vhalf rise=$&decision
  let window = (time ge strobe_time) * (time le strobe_time + 3n)
  let window_points = mean(window) * length(window)
  if window_points lt min_points
    let min_points = window_points
  end
  let decision = decision + 1
end
print first_strobe decisions min_points
