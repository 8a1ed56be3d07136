float count of a vector of edges
* 15 edges among 22 points: mean times length gives 14.999999999999998
R1 node 0 1k
.control
set noaskquit
set num_threads=1
let edges_seen = vector(22) lt 15
let raw = mean(edges_seen)*length(edges_seen)
let rounded = floor(mean(edges_seen)*length(edges_seen) + 0.5)

* walk both counts as the report's loops do
let k = 1
while k le raw
  let k = k + 1
end
let raw_walked = k - 1
let k = 1
while k le rounded
  let k = k + 1
end
let rounded_walked = k - 1
let short = 15 - raw
echo "raw_short = $&short"
echo "raw_walked = $&raw_walked"
echo "rounded_walked = $&rounded_walked"
quit 0
.endc
.end
