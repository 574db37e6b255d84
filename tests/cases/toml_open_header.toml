[[corner]
name = "typical"
