[[fault]]
name = "a"
name = "b"
