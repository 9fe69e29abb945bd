* ${cell} ${pin} arc, ${corner}
