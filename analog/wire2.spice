* Wire load scale for the doubled-wire configuration
.param wire=2
