stretch = true
signed = false
quoted = "true"
