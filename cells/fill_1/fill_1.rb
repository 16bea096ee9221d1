# encoding: utf-8
# fill_1 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))

Pokick::RowCell.new("fill_1", 1).write(Pokick.output_path("fill_1"))
