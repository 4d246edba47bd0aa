* bench without its end
vpwr vpwr 0 1.8
