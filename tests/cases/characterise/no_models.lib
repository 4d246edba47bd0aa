* stands in for the kit's models, which the probe netlists here do not use
.lib tt
.endl tt
