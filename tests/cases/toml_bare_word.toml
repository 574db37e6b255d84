process = tt
