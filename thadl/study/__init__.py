"""Studies of the library's circuits"""
