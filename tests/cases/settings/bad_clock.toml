[reference]
step    = "125p"
options = "reltol=1e-4"
clock   = "pulse"

[tighter]
step    = "62.5p"
options = "reltol=1e-5"
clock   = "pulse"

[signoff]
step    = ""
options = ""
clock   = "pulse"

[[candidate]]
name    = "square"
step    = ""
options = ""
clock   = "square"
