# encoding: utf-8
# fill_8 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))

Pokick::RowCell.new("fill_8", 8).write(Pokick.output_path("fill_8"))
