vpwr vpwr 0 1.8
.end
