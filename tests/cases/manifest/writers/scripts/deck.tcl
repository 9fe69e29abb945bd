puts "arc deck"
