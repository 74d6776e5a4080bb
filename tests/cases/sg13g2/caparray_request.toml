# ----------------------------------------------------------------------
# caparray_request.toml    the request's 1,1,4 array, centroid
# ----------------------------------------------------------------------

primitive = "caparray"
kit       = "sg13g2"
units     = [1, 1, 4]
w         = 5
l         = 5
centroid  = true
dummies   = 1
