.control

.endc
.end
