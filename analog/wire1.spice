* Wire load scale for the schematic configuration
.param wire=1
