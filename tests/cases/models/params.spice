* Parameters for the include section of the continuation library
.param p=1
