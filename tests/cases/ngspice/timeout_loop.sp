* ==============================================================================
* timeout_loop.sp
* A control loop that outlasts any time-out.
* ==============================================================================
V1 a 0 dc 1
R1 a 0 1k
.control
let i = 0
while i < 1e12
let i = i + 1
end
echo "i = $&i"
.endc
