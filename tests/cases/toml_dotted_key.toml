corner.name = "typical"
