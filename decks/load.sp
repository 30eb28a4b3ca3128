* the tt section of the kit library
{{MODELS}}
v1 a 0 1
r1 a 0 1k

.control
op
.endc
.end
