path = "C:\qfile"
