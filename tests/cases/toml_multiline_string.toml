about = """
two lines
"""
