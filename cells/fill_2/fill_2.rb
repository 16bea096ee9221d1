# encoding: utf-8
# fill_2 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))

Pokick::RowCell.new("fill_2", 2).write(Pokick.output_path("fill_2"))
